/* BUFx2_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_BUFx2_tt) {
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
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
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
      capacitance : 0.53152;
      rise_capacitance : 0.53152;
      fall_capacitance : 0.53019;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.661, 17.674, 21.114, 27.303, 39.18, 62.674, 109.54", \
            "17.186, 19.189, 22.629, 28.821, 40.707, 64.207, 111.07", \
            "20.275, 22.263, 25.664, 31.866, 43.763, 67.276, 114.15", \
            "25.971, 27.981, 31.418, 37.614, 49.525, 73.056, 119.94", \
            "34.441, 36.621, 40.196, 46.489, 58.442, 81.958, 128.84", \
            "46.156, 48.642, 52.489, 58.908, 70.86, 94.437, 141.32", \
            "61.763, 64.772, 69.222, 76.057, 88.053, 111.49, 158.36" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.9708, 11.097, 17.152, 29.594, 54.949, 106.25, 209.28", \
            "8.1461, 11.129, 17.166, 29.564, 54.945, 106.24, 209.28", \
            "8.28, 11.127, 17.194, 29.607, 54.952, 106.25, 209.28", \
            "8.6475, 11.59, 17.427, 29.716, 55.001, 106.25, 209.28", \
            "10.301, 13.009, 18.626, 30.565, 55.454, 106.46, 209.32", \
            "12.939, 15.525, 20.76, 32.098, 56.451, 106.96, 209.6", \
            "17.044, 19.875, 24.775, 35.188, 58.383, 107.99, 210.07" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.015, 18.983, 22.191, 27.694, 37.845, 57.646, 97.012", \
            "18.568, 20.531, 23.746, 29.243, 39.404, 59.207, 98.577", \
            "21.721, 23.668, 26.869, 32.382, 42.55, 62.365, 101.74", \
            "27.848, 29.801, 33.017, 38.54, 48.726, 68.559, 107.95", \
            "37.398, 39.555, 42.997, 48.711, 58.977, 78.799, 118.2", \
            "50.531, 53.022, 56.839, 62.902, 73.391, 93.322, 132.72", \
            "68.076, 71.014, 75.443, 82.156, 93.064, 113.03, 152.43" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.9768, 10.13, 14.983, 24.601, 44.143, 83.956, 164.38", \
            "7.9029, 10.289, 15.016, 24.558, 44.143, 83.977, 164.39", \
            "7.7858, 10.298, 15.023, 24.613, 44.179, 83.985, 164.39", \
            "8.1051, 10.572, 15.222, 24.706, 44.228, 84.006, 164.39", \
            "10.1, 12.273, 16.666, 25.795, 44.901, 84.309, 164.45", \
            "12.893, 15.124, 19.423, 28.169, 46.59, 85.333, 164.97", \
            "17.299, 19.669, 23.889, 32.156, 49.623, 87.254, 165.98" \
          );
        }
      }
    }
  }
}
