/* XOR2xp5_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_XOR2xp5_tt) {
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
  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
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
      capacitance : 0.96277;
      rise_capacitance : 0.96277;
      fall_capacitance : 0.95415;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.832101;
      rise_capacitance : 0.832101;
      fall_capacitance : 0.816539;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A * B) + (A * !B)";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.821, 27.87, 39.603, 62.704, 108.65, 200.38, 383.75", \
            "23.315, 29.367, 41.113, 64.234, 110.19, 201.92, 385.3", \
            "26.301, 32.326, 44.076, 67.221, 113.2, 204.95, 388.34", \
            "31.521, 37.529, 49.289, 72.475, 118.5, 210.29, 393.7", \
            "39.235, 45.223, 56.986, 80.183, 126.25, 218.07, 401.5", \
            "50.304, 56.252, 67.932, 91.115, 137.21, 229.05, 412.51", \
            "65.985, 71.968, 83.54, 106.62, 152.67, 244.55, 428.02" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.26, 33.384, 57.833, 106.93, 205.2, 401.78, 794.95", \
            "21.244, 33.39, 57.818, 106.92, 205.2, 401.78, 794.95", \
            "21.232, 33.375, 57.844, 106.93, 205.2, 401.78, 794.95", \
            "21.52, 33.5, 57.888, 106.94, 205.2, 401.78, 794.95", \
            "22.052, 33.903, 58.071, 107.04, 205.26, 401.79, 794.95", \
            "23.225, 34.614, 58.49, 107.25, 205.38, 401.88, 794.97", \
            "25.604, 36.313, 59.46, 107.61, 205.59, 402.04, 795.1" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.759, 22.763, 28.094, 38.119, 57.727, 96.764, 174.98", \
            "21.017, 24.025, 29.364, 39.395, 59.01, 98.054, 176.27", \
            "23.329, 26.348, 31.704, 41.75, 61.382, 100.44, 178.65", \
            "27.534, 30.614, 36.017, 46.097, 65.757, 104.84, 183.05", \
            "33.604, 36.856, 42.48, 52.762, 72.487, 111.59, 189.81", \
            "41.892, 45.395, 51.257, 61.683, 81.593, 120.87, 199.08", \
            "52.803, 56.729, 63.036, 73.766, 93.758, 133.1, 211.56" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.073, 15.856, 25.41, 44.756, 84.051, 163.35, 322.36", \
            "11.066, 15.836, 25.417, 44.757, 84.044, 163.35, 322.37", \
            "11.073, 15.824, 25.414, 44.752, 84.05, 163.35, 322.37", \
            "11.486, 16.21, 25.585, 44.862, 84.081, 163.36, 322.37", \
            "12.603, 17.172, 26.47, 45.522, 84.5, 163.52, 322.38", \
            "14.292, 18.773, 27.859, 46.582, 85.229, 163.94, 322.66", \
            "17.337, 21.668, 30.366, 48.412, 86.357, 164.61, 323.03" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.115, 19.948, 31.487, 54.437, 100.14, 191.32, 373.92", \
            "15.423, 21.268, 32.825, 55.791, 101.51, 192.7, 375.31", \
            "17.711, 23.586, 35.175, 58.172, 103.93, 195.14, 377.76", \
            "22.086, 28.187, 39.834, 62.89, 108.71, 199.98, 382.62", \
            "28.718, 36.288, 49.127, 72.322, 118.25, 209.64, 392.33", \
            "38.173, 48.154, 64.385, 90.872, 137.29, 228.89, 411.7", \
            "51.367, 64.898, 86.544, 120.42, 174.33, 267.24, 450.33" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.425, 34.706, 59.231, 108.38, 206.69, 403.3, 796.51", \
            "22.407, 34.693, 59.228, 108.38, 206.69, 403.3, 796.51", \
            "23.103, 35.055, 59.244, 108.38, 206.69, 403.3, 796.51", \
            "25.591, 37.01, 60.456, 108.63, 206.69, 403.3, 796.51", \
            "32.405, 43.093, 65.214, 111.56, 207.45, 403.3, 796.51", \
            "44.308, 56.525, 78.47, 121.93, 213.89, 405.13, 796.51", \
            "62.877, 78.24, 104.3, 149.19, 235.52, 418.62, 800.47" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.713, 15.121, 23.831, 41.156, 75.652, 144.59, 282.72", \
            "11.916, 16.336, 25.059, 42.394, 76.899, 145.85, 283.98", \
            "14.165, 18.604, 27.346, 44.7, 79.224, 148.18, 286.31", \
            "18.136, 23.047, 31.902, 49.288, 83.844, 152.83, 290.96", \
            "24.199, 30.301, 40.569, 58.45, 93.072, 162.1, 300.24", \
            "32.763, 41.067, 54.257, 75.471, 111.48, 180.62, 318.78", \
            "44.138, 55.823, 74.102, 101.89, 145.18, 217.53, 355.84" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.272, 25.219, 43.186, 79.168, 151.11, 295.03, 582.84", \
            "16.44, 25.237, 43.171, 79.166, 151.11, 295.03, 582.83", \
            "17.331, 25.89, 43.401, 79.156, 151.11, 295.03, 582.83", \
            "20.058, 28.026, 44.877, 79.783, 151.11, 295.03, 582.83", \
            "26.137, 34.116, 49.812, 83.081, 152.58, 295.08, 582.83", \
            "36.914, 45.965, 62.441, 93.674, 159.65, 298.2, 582.97", \
            "54.918, 66.258, 85.466, 119.08, 181.57, 312.83, 589.42" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.141, 27.817, 39.04, 61.637, 107.2, 198.68, 381.91", \
            "23.489, 29.206, 40.505, 63.143, 108.71, 200.18, 383.4", \
            "26.057, 31.863, 43.291, 66.047, 111.66, 203.13, 386.34", \
            "30.608, 36.487, 48.037, 70.937, 116.64, 208.13, 391.33", \
            "37.519, 43.365, 54.895, 77.909, 123.71, 215.26, 398.46", \
            "47.378, 53.281, 64.866, 87.806, 133.6, 225.22, 408.43", \
            "61.248, 67.242, 78.787, 101.78, 147.62, 239.1, 422.35" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.607, 34.793, 59.275, 108.39, 206.69, 403.3, 796.51", \
            "22.601, 34.8, 59.266, 108.39, 206.69, 403.3, 796.51", \
            "22.681, 34.824, 59.277, 108.39, 206.69, 403.3, 796.51", \
            "22.768, 34.868, 59.363, 108.39, 206.69, 403.3, 796.51", \
            "22.643, 34.694, 58.987, 108.08, 206.59, 403.3, 796.51", \
            "23.619, 35.062, 58.809, 107.82, 206.15, 402.96, 796.51", \
            "26.039, 36.884, 59.865, 107.86, 205.98, 402.64, 796.01" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.241, 22.176, 27.444, 37.405, 56.995, 96.089, 174.4", \
            "20.507, 23.457, 28.733, 38.704, 58.3, 97.394, 175.7", \
            "23.238, 26.213, 31.506, 41.494, 61.106, 100.21, 178.51", \
            "28.364, 31.406, 36.782, 46.808, 66.438, 105.55, 183.85", \
            "35.469, 38.669, 44.256, 54.552, 74.246, 113.37, 191.66", \
            "45.031, 48.419, 54.149, 64.466, 84.371, 123.74, 202", \
            "57.354, 61.17, 67.256, 77.728, 97.57, 136.93, 215.55" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.143, 15.995, 25.474, 44.843, 84.109, 163.36, 322.38", \
            "11.159, 16.001, 25.46, 44.834, 84.109, 163.36, 322.38", \
            "11.173, 15.968, 25.513, 44.829, 84.09, 163.37, 322.38", \
            "11.759, 16.294, 25.735, 44.951, 84.141, 163.37, 322.38", \
            "12.801, 17.367, 26.663, 45.674, 84.646, 163.59, 322.39", \
            "14.825, 19.034, 27.864, 46.557, 85.354, 164.15, 322.82", \
            "18.17, 22.201, 30.431, 48.262, 86.211, 164.71, 323.29" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.783, 19.716, 31.327, 54.326, 100.07, 191.26, 373.89", \
            "14.932, 20.917, 32.584, 55.627, 101.4, 192.62, 375.26", \
            "17.04, 23.066, 34.806, 57.923, 103.76, 195.03, 377.69", \
            "21.151, 27.478, 39.288, 62.504, 108.45, 199.81, 382.51", \
            "27.263, 35.188, 48.377, 71.759, 117.86, 209.38, 392.16", \
            "35.935, 46.449, 63.167, 90.068, 136.72, 228.5, 411.44", \
            "47.812, 62.175, 84.605, 119.1, 173.49, 266.66, 449.93" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.072, 33.301, 57.833, 106.94, 205.2, 401.78, 794.95", \
            "21.035, 33.293, 57.834, 106.94, 205.2, 401.78, 794.95", \
            "21.69, 33.548, 57.813, 106.95, 205.2, 401.78, 794.95", \
            "24.347, 35.606, 59.004, 107.15, 205.22, 401.78, 794.95", \
            "31.425, 41.917, 63.815, 110.08, 205.95, 401.8, 794.96", \
            "43.164, 55.51, 77.401, 120.53, 212.37, 403.59, 794.97", \
            "61.702, 77.189, 103.3, 148.21, 234.12, 417.08, 798.89" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.89, 15.325, 24.058, 41.392, 75.823, 144.6, 282.54", \
            "12.313, 16.772, 25.534, 42.885, 77.335, 146.12, 284.06", \
            "15.184, 19.658, 28.451, 45.827, 80.31, 149.12, 287.06", \
            "20.484, 25.499, 34.291, 51.695, 86.22, 155.06, 293.01", \
            "27.885, 34.888, 45.804, 63.484, 98.053, 166.94, 304.89", \
            "37.87, 47.697, 63.065, 86.106, 121.78, 190.72, 328.66", \
            "51.189, 64.843, 86.434, 118.98, 166.51, 238.35, 376.25" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.279, 25.228, 43.187, 79.165, 151.11, 295.03, 582.84", \
            "16.393, 25.216, 43.193, 79.156, 151.11, 295.03, 582.83", \
            "17.684, 25.972, 43.351, 79.158, 151.12, 295.02, 582.83", \
            "21.653, 29.199, 45.437, 79.749, 151.11, 295.03, 582.83", \
            "29.538, 37.696, 52.644, 84.604, 152.79, 295.02, 582.84", \
            "41.908, 52.2, 69.554, 99.743, 163.17, 298.9, 582.83", \
            "61.429, 75.206, 97.375, 133.08, 194.09, 320.39, 591.05" \
          );
        }
      }
    }
  }
}
