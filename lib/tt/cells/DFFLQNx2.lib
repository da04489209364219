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
  lu_table_template (constraint_template_10x10) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_template_9x10) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (mpw_constraint_template_10x10) {
    variable_1 : constrained_pin_transition;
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
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "20.609, 21.889, 25.873, 34.586, 40.207, 46.946, 54.64, 63.547, 73.735, 85.25" \
          );
        }
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "51.185, 50.935, 51.525, 56.806, 63.15, 71.273, 81.648, 94.696, 109.93, 127.35" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        sdf_cond : "D";
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "20.609, 21.672, 25.518, 34.023, 39.604, 46.058, 53.576, 62.278, 72.278, 83.717" \
          );
        }
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "49.039, 49.039, 49.102, 51.039, 55.102, 61.739, 69.864, 80.802, 93.5, 108.01" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "20.609, 21.889, 25.873, 34.586, 40.207, 46.946, 54.64, 63.547, 73.735, 85.25" \
          );
        }
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "51.185, 50.935, 51.525, 56.806, 63.15, 71.273, 81.648, 94.696, 109.93, 127.35" \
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
        rise_constraint (constraint_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "-2.6978, -4.447, -7.8456, -14.543, -19.615, -25.635, -32.648, -40.642, -49.803, -60.198", \
            "-1.4983, -3.1226, -6.5368, -13.139, -18.155, -24.176, -31.212, -39.24, -48.341, -58.794", \
            "0.64656, -1.0032, -4.2813, -10.886, -15.904, -21.879, -29.014, -37.12, -46.376, -56.861", \
            "4.5996, 2.9489, -0.37351, -6.9441, -12.103, -18.235, -25.551, -33.895, -43.39, -54.098", \
            "10.921, 9.2766, 6.0168, -0.66264, -5.8798, -12.345, -20.073, -28.886, -38.837, -50.043", \
            "15.157, 13.443, 10.117, 3.4969, -1.6238, -8.1275, -16.095, -25.151, -35.58, -47.179", \
            "20.248, 18.465, 15.097, 8.5685, 3.4036, -3.1194, -11.118, -20.475, -31.299, -43.44", \
            "26.071, 24.34, 20.945, 14.363, 9.214, 2.8164, -5.1363, -14.641, -25.752, -38.376", \
            "32.854, 31.189, 27.776, 21.113, 16.012, 9.6978, 1.8018, -7.6503, -18.948, -31.95" \
          );
        }
        fall_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "9.3384, 8.1308, 6.1882, 2.9232, 0.61894, -2.1616, -5.5101, -9.3465, -13.81, -19.028", \
            "10.547, 9.3317, 7.4383, 4.1563, 1.8656, -0.91457, -4.2407, -8.1044, -12.632, -17.836", \
            "12.681, 11.478, 9.5179, 6.2438, 3.9342, 1.2024, -2.1739, -6.0317, -10.649, -16.024", \
            "16.663, 15.4, 13.13, 9.5725, 7.263, 4.5423, 1.1734, -2.6489, -7.2725, -12.718", \
            "19.3, 17.887, 15.458, 11.67, 9.3073, 6.4819, 3.1883, -0.69007, -5.2438, -10.585", \
            "22.495, 21.04, 18.41, 14.292, 11.768, 8.8168, 5.4213, 1.5438, -2.964, -8.302", \
            "26.397, 24.877, 22.105, 17.635, 14.878, 11.705, 8.1106, 4.0802, -0.45617, -5.7038", \
            "31.092, 29.475, 26.457, 21.628, 18.638, 15.243, 11.426, 7.2332, 2.5126, -2.8074", \
            "36.751, 35.065, 31.88, 26.711, 23.491, 19.812, 15.794, 11.333, 6.3474, 0.75268", \
            "43.536, 41.797, 38.438, 32.898, 29.491, 25.537, 21.268, 16.529, 11.392, 5.629" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "11.777, 13.284, 16.399, 22.531, 26.976, 32.317, 38.616, 46.034, 54.594, 64.445", \
            "10.124, 11.703, 14.776, 20.952, 25.438, 30.829, 37.177, 44.555, 53.186, 63.039", \
            "7.9846, 9.5097, 12.604, 18.861, 23.417, 28.833, 35.212, 42.686, 51.335, 61.241", \
            "5.5872, 7.0017, 10.06, 16.266, 20.911, 26.39, 32.882, 40.413, 49.042, 59.032", \
            "3.8467, 5.3451, 8.3932, 14.614, 19.343, 24.91, 31.453, 39.038, 47.779, 57.835", \
            "1.6173, 3.1876, 6.2572, 12.615, 17.494, 23.235, 29.848, 37.586, 46.315, 56.437", \
            "-1.3412, 0.18104, 3.3344, 9.9392, 15.094, 21.047, 27.933, 35.857, 44.857, 55.09", \
            "-4.9583, -3.4544, -0.34759, 6.4856, 11.89, 18.245, 25.465, 33.719, 43.107, 53.561", \
            "-8.9031, -7.426, -4.4068, 2.2001, 7.7401, 14.297, 22.015, 30.806, 40.641, 51.669", \
            "-13.119, -11.618, -8.7252, -2.4634, 2.7707, 9.3096, 17.294, 26.663, 37.055, 48.778" \
          );
        }
        fall_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "-4.3579, -3.179, -0.94388, 2.326, 4.3492, 6.7235, 9.5726, 12.893, 16.993, 21.834", \
            "-5.4187, -4.4596, -2.3512, 0.99209, 3.0632, 5.4913, 8.3415, 11.787, 15.787, 20.644", \
            "-7.5402, -6.4923, -4.4023, -1.0726, 1.0112, 3.4243, 6.3784, 9.8469, 13.962, 18.916", \
            "-10.742, -9.5668, -7.4341, -4.1047, -2.1235, 0.27185, 3.1279, 6.5521, 10.733, 15.792", \
            "-12.568, -11.358, -9.1249, -5.793, -3.7563, -1.4943, 1.3087, 4.6537, 8.7537, 13.696", \
            "-14.857, -13.578, -11.196, -7.6755, -5.5495, -3.2817, -0.51848, 2.7424, 6.7424, 11.506", \
            "-17.555, -16.206, -13.739, -9.9576, -7.777, -5.464, -2.6311, 0.5843, 4.4848, 9.2805", \
            "-20.783, -19.481, -16.903, -12.917, -10.65, -8.1757, -5.3133, -1.9171, 1.9765, 6.683", \
            "-24.752, -23.437, -20.853, -16.701, -14.353, -11.792, -8.8479, -5.3827, -1.2827, 3.4506", \
            "-29.66, -28.3, -25.644, -21.417, -19.028, -16.406, -13.413, -9.9239, -5.7576, -0.85903" \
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
