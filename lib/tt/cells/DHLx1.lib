/* DHLx1_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_DHLx1_tt) {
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
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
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
      capacitance : 0.468854;
      rise_capacitance : 0.468854;
      fall_capacitance : 0.467204;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        sdf_cond : "~D";
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "27.483, 27.92, 30.601, 38.659, 44.703, 52.097, 61.001, 71.709, 84.48, 99.187" \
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
            "19.741, 20.303, 23.651, 31.713, 37.434, 44.257, 52.19, 61.208, 71.416, 83.009" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "27.483, 27.92, 30.601, 38.659, 44.703, 52.097, 61.001, 71.709, 84.48, 99.187" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.530126;
      rise_capacitance : 0.530126;
      fall_capacitance : 0.52946;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "3.478, 1.7905, -0.96379, -6.9844, -11.423, -16.752, -22.926, -29.908, -37.882, -46.913", \
            "4.5405, 2.9349, 0.05943, -5.7628, -10.104, -15.421, -21.527, -28.569, -36.481, -45.51", \
            "6.6655, 4.9825, 1.9788, -3.8231, -8.0954, -13.31, -19.489, -26.484, -34.577, -43.638", \
            "11.204, 9.4466, 6.317, 0.15637, -4.2569, -9.5801, -15.87, -23.048, -31.365, -40.697", \
            "19.012, 17.263, 13.889, 7.5431, 2.8982, -2.655, -9.3555, -16.965, -25.729, -35.541", \
            "24.097, 22.36, 18.91, 12.511, 7.896, 2.1935, -4.5744, -12.47, -21.549, -31.818", \
            "30.122, 28.394, 24.989, 18.536, 13.873, 8.2412, 1.3658, -6.6819, -16.095, -26.705", \
            "36.924, 35.221, 31.858, 25.395, 20.772, 15.173, 8.4148, 0.37071, -9.2616, -20.186", \
            "40.675, 38.901, 35.538, 29.087, 24.544, 18.94, 12.191, 4.1579, -5.3369, -16.449", \
            "44.55, 42.846, 39.544, 33.133, 28.569, 22.97, 16.273, 8.3647, -1.2056, -12.266" \
          );
        }
        fall_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 28.28, 40, 56.57, 80, 160, 226.27, 320");
          values ( \
            "19.22, 17.907, 16.327, 15.849, 15.684, 15.684, 15.973, 16.552, 19.364, 25.298", \
            "20.407, 19.17, 17.539, 17.124, 16.909, 16.909, 17.101, 17.699, 19.906, 25.501", \
            "22.467, 21.248, 19.598, 19.122, 18.851, 18.709, 18.842, 19.322, 19.922, 24.658", \
            "26.588, 25.24, 23.605, 23.005, 22.484, 22.141, 21.901, 21.832, 21.691, 22.601", \
            "29.887, 28.593, 26.794, 26.014, 25.286, 24.781, 24.306, 23.669, 23.42, 22.893", \
            "33.734, 32.414, 30.604, 29.651, 28.875, 28.128, 27.468, 26.259, 25.751, 24.958", \
            "38.295, 37.009, 34.909, 33.885, 32.956, 32.032, 31.149, 29.524, 28.735, 27.654", \
            "43.684, 42.279, 40.117, 38.813, 37.807, 36.643, 35.693, 33.639, 32.549, 31.23", \
            "49.937, 48.464, 46.059, 44.66, 43.513, 42.205, 41.118, 38.688, 37.332, 35.908", \
            "57.145, 55.58, 52.931, 51.262, 49.855, 48.527, 47.275, 44.83, 43.393, 41.791" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "2.9053, 4.5709, 7.6936, 13.723, 17.972, 22.924, 28.736, 35.442, 43.119, 51.904", \
            "1.7568, 3.2441, 6.2759, 12.333, 16.533, 21.557, 27.304, 34.087, 41.728, 50.524", \
            "-0.34013, 1.1931, 4.2155, 10.135, 14.374, 19.416, 25.222, 32, 39.766, 48.641", \
            "-4.434, -2.909, 0.29475, 6.403, 10.748, 15.911, 21.922, 28.89, 36.936, 45.997", \
            "-11.099, -9.5234, -6.1792, 0.10052, 4.7024, 10.149, 16.655, 23.953, 32.411, 41.92", \
            "-15.531, -13.861, -10.599, -4.2229, 0.42383, 6.0359, 12.628, 20.344, 29.045, 38.873", \
            "-20.597, -19.01, -15.681, -9.2967, -4.7439, 0.90224, 7.6883, 15.614, 24.688, 34.984", \
            "-26.582, -24.908, -21.61, -15.233, -10.639, -4.9926, 1.837, 9.7971, 19.164, 29.838", \
            "-33.271, -31.632, -28.366, -21.908, -17.298, -11.738, -5.0585, 2.9957, 12.349, 23.424" \
          );
        }
        fall_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "-8.4045, -7.5025, -6.1778, -4.1747, -2.8074, -1.1021, 0.9808, 3.3806, 6.3226, 9.8562", \
            "-9.697, -8.6975, -7.4427, -5.567, -4.1822, -2.5378, -0.44958, 1.9638, 4.9417, 8.4365", \
            "-11.756, -10.807, -9.3848, -7.4945, -6.1961, -4.5326, -2.5382, -0.10999, 2.8003, 6.3649", \
            "-15.873, -14.805, -13.069, -10.781, -9.4376, -7.7735, -5.8971, -3.4664, -0.58386, 2.8458", \
            "-18.559, -17.381, -15.528, -13.078, -11.586, -9.9393, -7.994, -5.614, -2.8882, 0.50619", \
            "-21.747, -20.491, -18.473, -15.626, -14.026, -12.186, -10.181, -7.8455, -5.0585, -1.8747", \
            "-25.429, -24.112, -21.951, -18.923, -17.105, -15.112, -12.849, -10.272, -7.517, -4.2574", \
            "-29.834, -28.451, -26.152, -22.885, -20.897, -18.715, -16.136, -13.46, -10.366, -7.0139", \
            "-34.976, -33.545, -31.129, -27.666, -25.572, -23.19, -20.465, -17.562, -14.195, -10.559", \
            "-41.109, -39.613, -37.188, -33.566, -31.363, -28.859, -25.996, -22.944, -19.417, -15.501" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.876, 25.655, 32.299, 44.416, 67.914, 114.68, 208.1", \
            "23.15, 26.926, 33.575, 45.693, 69.19, 115.96, 209.38", \
            "25.289, 29.062, 35.709, 47.833, 71.338, 118.11, 211.54", \
            "29.33, 33.118, 39.775, 51.911, 75.433, 122.21, 215.64", \
            "35.996, 39.91, 46.696, 58.925, 82.48, 129.28, 222.72", \
            "45.79, 49.942, 56.928, 69.272, 92.923, 139.79, 233.24", \
            "59.189, 63.867, 71.312, 83.883, 107.56, 154.46, 248.02" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.757, 18.997, 31.255, 56.089, 106.5, 208.33, 412.88", \
            "12.779, 19.002, 31.256, 56.094, 106.5, 208.33, 412.88", \
            "12.767, 19.006, 31.259, 56.09, 106.5, 208.33, 412.88", \
            "12.992, 19.068, 31.333, 56.117, 106.52, 208.33, 412.88", \
            "13.795, 19.858, 31.937, 56.528, 106.74, 208.4, 412.9", \
            "15.453, 21.378, 33.094, 57.355, 107.22, 208.67, 413.04", \
            "18.613, 24.385, 35.481, 58.93, 108.1, 209.08, 413.27" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.86, 29.531, 35.603, 46.23, 66.162, 105.54, 184.06", \
            "27.181, 30.847, 36.918, 47.548, 67.48, 106.85, 185.38", \
            "29.391, 33.053, 39.125, 49.758, 69.694, 109.07, 187.6", \
            "33.722, 37.385, 43.464, 54.105, 74.052, 113.44, 191.97", \
            "41.163, 44.982, 51.211, 61.95, 81.933, 121.33, 199.88", \
            "52.061, 56.196, 62.757, 73.769, 93.917, 133.39, 211.97", \
            "67.603, 72.28, 79.414, 90.852, 111.16, 150.69, 229.39" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.94, 16.907, 26.421, 45.361, 84.007, 162.63, 321.26", \
            "11.882, 16.932, 26.394, 45.37, 83.998, 162.63, 321.26", \
            "11.889, 16.938, 26.407, 45.369, 84, 162.63, 321.26", \
            "12.018, 16.975, 26.467, 45.379, 84.013, 162.63, 321.26", \
            "13.021, 17.899, 27.186, 45.88, 84.263, 162.72, 321.29", \
            "14.664, 19.597, 28.709, 47.065, 85.096, 163.17, 321.5", \
            "17.686, 22.539, 31.413, 49.185, 86.421, 163.9, 321.86" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.95, 40.694, 47.313, 59.427, 82.942, 129.73, 223.17", \
            "38.466, 42.214, 48.83, 60.944, 84.462, 131.25, 224.69", \
            "41.529, 45.278, 51.902, 64.017, 87.529, 134.32, 227.76", \
            "47.193, 50.943, 57.56, 69.672, 93.187, 139.97, 233.42", \
            "55.578, 59.328, 65.957, 78.069, 101.58, 148.36, 241.8", \
            "67.362, 71.113, 77.752, 89.864, 113.36, 160.15, 253.58", \
            "83.205, 86.959, 93.606, 105.73, 129.22, 176, 269.44" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.748, 19.026, 31.264, 56.108, 106.52, 208.32, 412.87", \
            "12.752, 19.004, 31.255, 56.083, 106.52, 208.33, 412.88", \
            "12.802, 19.031, 31.288, 56.117, 106.52, 208.33, 412.88", \
            "12.747, 19.003, 31.25, 56.084, 106.52, 208.33, 412.88", \
            "12.685, 19.001, 31.265, 56.116, 106.53, 208.32, 412.88", \
            "12.801, 19.007, 31.262, 56.118, 106.52, 208.32, 412.88", \
            "12.788, 19, 31.27, 56.124, 106.52, 208.33, 412.88" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.486, 38.182, 44.272, 54.911, 74.84, 114.2, 192.71", \
            "36.011, 39.711, 45.804, 56.441, 76.37, 115.73, 194.24", \
            "39.024, 42.722, 48.818, 59.453, 79.385, 118.75, 197.26", \
            "44.585, 48.28, 54.372, 65.015, 84.947, 124.31, 202.83", \
            "53.294, 57.004, 63.111, 73.769, 93.711, 133.08, 211.61", \
            "65.915, 69.651, 75.79, 86.475, 106.44, 145.83, 224.38", \
            "83.697, 87.519, 93.737, 104.49, 124.49, 163.89, 242.46" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.093, 16.999, 26.476, 45.431, 84.026, 162.64, 321.25", \
            "12.17, 17.013, 26.511, 45.427, 84.038, 162.64, 321.26", \
            "12.096, 16.951, 26.495, 45.405, 84.036, 162.64, 321.26", \
            "12.16, 17.018, 26.508, 45.435, 84.035, 162.64, 321.26", \
            "12.209, 17.145, 26.576, 45.488, 84.052, 162.65, 321.27", \
            "12.591, 17.358, 26.79, 45.593, 84.14, 162.68, 321.28", \
            "13.252, 18.004, 27.242, 45.915, 84.304, 162.75, 321.3" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
