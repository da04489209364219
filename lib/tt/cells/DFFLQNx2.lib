/* DFFLQNx2_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_DFFLQNx2_tt) {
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
  cell (DFFLQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      max_transition : 320;
      capacitance : 0.472519;
      rise_capacitance : 0.472519;
      fall_capacitance : 0.470833;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        sdf_cond : "~D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.609, 21.859, 25.922, 34.573, 46.906, 63.588, 85.281" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.219, 50.922, 51.547, 56.734, 71.234, 94.658, 127.44" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        sdf_cond : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.609, 21.609, 25.547, 34.01, 46.062, 62.323, 83.698" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "49.039, 49.039, 49.102, 51.039, 61.732, 80.789, 107.98" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.609, 21.859, 25.922, 34.573, 46.906, 63.588, 85.281" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "51.219, 50.922, 51.547, 56.734, 71.234, 94.658, 127.44" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.536433;
      rise_capacitance : 0.536433;
      fall_capacitance : 0.535624;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-2.6978, -4.4165, -7.9165, -14.542, -25.604, -40.635, -60.198", \
            "-1.5103, -3.1353, -6.5103, -13.135, -24.135, -39.198, -58.76", \
            "0.67725, -0.94775, -4.354, -10.885, -21.948, -37.073, -56.823", \
            "4.6148, 2.9897, -0.32275, -7.0103, -18.26, -33.885, -54.073", \
            "10.927, 9.3022, 5.9898, -0.729, -12.354, -28.854, -50.042", \
            "20.177, 18.49, 15.115, 8.521, -3.104, -20.479, -43.416", \
            "32.865, 31.146, 27.74, 21.115, 9.6773, -7.6353, -32.01" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.3384, 8.1509, 6.2134, 2.9009, -2.2241, -9.3491, -19.037", \
            "10.588, 9.3384, 7.4634, 4.1509, -0.91162, -8.0991, -17.849", \
            "12.651, 11.463, 9.5259, 6.2134, 1.1509, -6.0991, -16.025", \
            "16.651, 15.338, 13.088, 9.5259, 4.4634, -2.7241, -12.713", \
            "22.495, 21.057, 18.495, 14.307, 8.8071, 1.5571, -8.2554", \
            "31.088, 29.463, 26.526, 21.62, 15.245, 7.2446, -2.8179", \
            "43.526, 41.807, 38.401, 32.901, 25.62, 16.557, 5.5571" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.777, 13.277, 16.402, 22.464, 32.339, 46.027, 64.402", \
            "10.121, 11.683, 14.714, 20.964, 30.839, 44.589, 63.027", \
            "7.9955, 9.4955, 12.558, 18.808, 28.808, 42.683, 61.183", \
            "5.558, 7.058, 10.089, 16.245, 26.37, 40.371, 58.996", \
            "1.683, 3.183, 6.2455, 12.652, 23.214, 37.527, 56.464", \
            "-4.9733, -3.442, -0.31702, 6.4955, 18.245, 33.745, 53.621", \
            "-13.161, -11.598, -8.7233, -2.5045, 9.3705, 26.652, 48.714" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.3579, -3.1704, -0.98291, 2.3296, 6.7671, 12.913, 21.83", \
            "-5.4204, -4.4829, -2.2954, 1.0171, 5.4546, 11.726, 20.674", \
            "-7.6079, -6.5454, -4.4204, -1.1079, 3.4546, 9.8296, 18.892", \
            "-10.702, -9.5767, -7.3892, -4.1704, 0.26709, 6.5796, 15.767", \
            "-14.889, -13.577, -11.202, -7.6392, -3.2954, 2.7046, 11.538", \
            "-20.795, -19.483, -16.92, -12.92, -8.1704, -1.9829, 6.6633", \
            "-29.67, -28.295, -25.608, -21.358, -16.358, -9.9204, -0.9198" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.133, 57.916, 63.915, 73.264, 88.082, 113.37, 160.98", \
            "55.707, 59.494, 65.493, 74.841, 89.661, 114.95, 162.56", \
            "58.847, 62.634, 68.633, 77.984, 92.804, 118.09, 165.71", \
            "65.119, 68.906, 74.906, 84.257, 99.077, 124.37, 171.98", \
            "76.188, 79.974, 85.97, 95.317, 110.14, 135.43, 183.04", \
            "92.625, 96.409, 102.4, 111.75, 126.56, 151.86, 199.48", \
            "115.36, 119.15, 125.14, 134.46, 149.28, 174.58, 222.22" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.375, 22.736, 30.309, 43.267, 67.618, 116.51, 216.6", \
            "18.368, 22.737, 30.278, 43.297, 67.629, 116.52, 216.6", \
            "18.257, 22.705, 30.283, 43.281, 67.641, 116.52, 216.61", \
            "18.244, 22.699, 30.26, 43.293, 67.648, 116.52, 216.61", \
            "18.256, 22.71, 30.275, 43.297, 67.655, 116.52, 216.61", \
            "18.355, 22.811, 30.403, 43.366, 67.696, 116.55, 216.62", \
            "18.691, 23.02, 30.544, 43.501, 67.762, 116.6, 216.65" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "60.501, 64.477, 70.802, 80.583, 94.884, 117.89, 159.05", \
            "62.068, 66.045, 72.371, 82.151, 96.45, 119.45, 160.62", \
            "65.215, 69.191, 75.52, 85.299, 99.599, 122.6, 163.77", \
            "71.471, 75.447, 81.775, 91.554, 105.86, 128.85, 170.03", \
            "82.35, 86.327, 92.655, 102.44, 116.74, 139.74, 180.92", \
            "98.11, 102.08, 108.4, 118.17, 132.47, 155.48, 196.66", \
            "119.45, 123.41, 129.72, 139.5, 153.8, 176.82, 218" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.734, 24.694, 31.559, 42.417, 61.694, 99.139, 175.61", \
            "20.771, 24.712, 31.555, 42.437, 61.699, 99.133, 175.6", \
            "20.799, 24.747, 31.613, 42.392, 61.723, 99.139, 175.61", \
            "20.803, 24.744, 31.616, 42.416, 61.726, 99.139, 175.6", \
            "20.802, 24.739, 31.616, 42.428, 61.729, 99.151, 175.61", \
            "20.763, 24.691, 31.578, 42.426, 61.706, 99.148, 175.61", \
            "20.683, 24.629, 31.523, 42.408, 61.696, 99.152, 175.62" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
    }
  }
}
