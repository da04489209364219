/* INVx1_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_INVx1_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  default_max_transition : 320;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.614101;
      rise_capacitance : 0.614101;
      fall_capacitance : 0.613221;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.6951, 9.6901, 15.594, 27.306, 50.658, 97.279, 190.4", \
            "8.2676, 11.259, 17.195, 28.939, 52.315, 98.948, 192.08", \
            "11.281, 14.448, 20.39, 32.154, 55.555, 102.22, 195.37", \
            "15.644, 20.164, 26.781, 38.573, 62.01, 108.71, 201.9", \
            "21.648, 28.284, 37.848, 51.447, 74.938, 121.7, 214.94", \
            "29.629, 39.332, 53.422, 73.175, 100.78, 147.66, 241", \
            "40.182, 53.973, 74.487, 103.6, 143.79, 199.44, 293.08" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.8891, 15.327, 28.064, 53.594, 104.68, 206.9, 411.33", \
            "9.5656, 15.507, 28.052, 53.594, 104.69, 206.9, 411.33", \
            "11.548, 16.946, 28.748, 53.633, 104.68, 206.9, 411.32", \
            "16.486, 21.244, 31.876, 55.275, 104.87, 206.9, 411.32", \
            "24.043, 30.65, 40.809, 61.933, 108.47, 207.36, 411.32", \
            "35.358, 44.999, 59.089, 80.095, 122.22, 214.94, 412.38", \
            "52.266, 66.372, 86.899, 116.04, 158.67, 242.8, 427.92" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.9506, 8.4852, 13.438, 23.271, 42.9, 82.091, 160.45", \
            "7.4803, 10.047, 15.01, 24.869, 44.514, 83.715, 162.08", \
            "10.222, 13.128, 18.139, 28.023, 47.688, 86.908, 165.28", \
            "14.079, 18.241, 24.354, 34.31, 54.003, 93.252, 171.64", \
            "19.332, 25.38, 34.173, 46.735, 66.649, 105.93, 184.35", \
            "26.303, 35.074, 47.868, 66.001, 91.481, 131.31, 209.77", \
            "35.299, 47.83, 66.355, 92.773, 129.62, 180.96, 260.62" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.9199, 11.958, 21.866, 41.72, 81.499, 161.09, 320.25", \
            "7.7732, 12.168, 21.886, 41.739, 81.505, 161.09, 320.25", \
            "9.7453, 13.748, 22.688, 41.895, 81.512, 161.08, 320.25", \
            "13.839, 17.996, 26.046, 43.853, 81.945, 161.08, 320.25", \
            "20.421, 25.995, 34.784, 50.845, 86.208, 162.08, 320.25", \
            "30.75, 38.53, 50.287, 68.441, 100.55, 170.99, 322.45", \
            "47.089, 58.298, 74.773, 99.04, 135.69, 200.05, 340.62" \
          );
        }
      }
    }
  }
}
