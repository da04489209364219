/* DLLx2_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_DLLx2_tt) {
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
  cell (DLLx2_ASAP7_75t_R) {
    area : 0.23328;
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
      capacitance : 0.47081;
      rise_capacitance : 0.47081;
      fall_capacitance : 0.469156;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        sdf_cond : "~D";
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 28.28, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "34.453, 34.203, 33.903, 34.325, 36.86, 46.47, 53.121, 62.377, 72.962, 85.342" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        sdf_cond : "D";
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 28.28, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "30.844, 31.157, 33.175, 36.278, 41.211, 54.822, 63.687, 74.033, 85.871, 100.47" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 28.28, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "34.453, 34.203, 33.903, 36.278, 41.211, 54.822, 63.687, 74.033, 85.871, 100.47" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.536339;
      rise_capacitance : 0.536339;
      fall_capacitance : 0.534009;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 28.28, 40, 80, 160, 226.27, 269.08, 320");
          values ( \
            "23.53, 22.342, 20.452, 19.666, 19.395, 19.472, 20.08, 20.521, 23.217, 26.935", \
            "24.717, 23.538, 21.686, 20.792, 20.672, 20.669, 21.303, 21.714, 23.597, 27.136", \
            "26.685, 25.494, 23.518, 22.811, 22.596, 22.389, 22.994, 23.365, 23.568, 26.504", \
            "30.413, 29.211, 27.424, 26.729, 26.26, 25.635, 25.753, 25.97, 26.07, 26.204", \
            "33.621, 32.488, 30.724, 29.927, 29.28, 28.308, 27.899, 27.899, 27.899, 28.01", \
            "37.686, 36.528, 34.816, 34.003, 33.313, 31.892, 30.904, 30.634, 30.513, 30.455", \
            "42.381, 41.214, 39.486, 38.679, 37.825, 36.165, 34.733, 34.28, 34.022, 33.793", \
            "48.266, 47.106, 45.32, 44.41, 43.441, 41.418, 39.541, 38.723, 38.352, 38.01", \
            "55.226, 54.021, 52.265, 51.25, 50.241, 47.83, 45.526, 44.498, 43.982, 43.44", \
            "63.334, 62.1, 60.174, 59.078, 58.087, 55.536, 52.93, 51.683, 51.053, 50.406" \
          );
        }
        fall_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "18.123, 16.436, 13.061, 6.7097, 2.5211, -2.2574, -7.8682, -14.255, -21.318, -29.082", \
            "19.311, 17.647, 14.113, 7.8823, 3.7451, -1.038, -6.5618, -12.809, -19.935, -27.752", \
            "21.453, 19.664, 16.115, 9.9956, 5.8384, 1.1562, -4.3973, -10.598, -17.719, -25.481", \
            "25.481, 23.796, 20.321, 14.122, 10.104, 5.4101, -0.11637, -6.314, -13.48, -21.326", \
            "33.637, 32.06, 28.612, 22.576, 18.582, 13.818, 8.2173, 1.8045, -5.4449, -13.615", \
            "39.397, 37.7, 34.346, 28.402, 24.343, 19.575, 13.967, 7.4456, 0.082108, -8.3928", \
            "46.085, 44.535, 41.128, 35.217, 31.317, 26.565, 20.933, 14.347, 6.7511, -1.9311", \
            "54.215, 52.482, 49.247, 43.436, 39.419, 34.847, 29.152, 22.511, 14.775, 5.8864", \
            "58.664, 57.005, 53.749, 48.022, 43.979, 39.378, 33.793, 27.114, 19.24, 10.317", \
            "63.504, 61.881, 58.64, 52.834, 48.957, 44.214, 38.596, 31.988, 24.123, 15.17" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "-8.9233, -7.8507, -6.6858, -5.2576, -4.3014, -3.1384, -1.7045, -0.11592, 1.6816, 3.7813", \
            "-10.243, -9.1267, -8.0619, -6.5554, -5.6354, -4.4102, -3.0846, -1.4666, 0.32219, 2.4295", \
            "-12.191, -11.26, -10.168, -8.6028, -7.5885, -6.4594, -5.1175, -3.5631, -1.7156, 0.35601", \
            "-16.43, -15.326, -13.932, -12.16, -11.054, -9.8613, -8.4338, -6.7892, -4.9408, -2.8479", \
            "-19.304, -18.21, -16.579, -14.626, -13.425, -12.12, -10.68, -9.0219, -7.165, -5.134", \
            "-22.826, -21.67, -19.872, -17.696, -16.351, -14.855, -13.339, -11.619, -9.6967, -7.6824", \
            "-26.973, -25.74, -23.803, -21.381, -20.003, -18.314, -16.557, -14.647, -12.695, -10.479", \
            "-31.849, -30.637, -28.605, -25.952, -24.383, -22.647, -20.615, -18.595, -16.322, -13.899", \
            "-37.573, -36.283, -34.142, -31.39, -29.681, -27.702, -25.585, -23.359, -20.873, -18.188", \
            "-44.009, -42.703, -40.514, -37.598, -35.859, -33.879, -31.623, -29.162, -26.406, -23.579" \
          );
        }
        fall_constraint (constraint_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "-3.6835, -2.1921, 0.79077, 5.8649, 9.4326, 13.594, 18.428, 24.013, 30.226, 37.376", \
            "-4.8957, -3.4635, -0.54135, 4.5561, 8.0281, 12.171, 16.993, 22.534, 28.791, 35.919", \
            "-7.2201, -5.7744, -2.7935, 2.3172, 5.7694, 9.9116, 14.767, 20.397, 26.687, 33.897", \
            "-11.869, -10.296, -7.2979, -2.0606, 1.3898, 5.5958, 10.546, 16.324, 22.831, 30.231", \
            "-19.813, -18.196, -15.067, -9.7158, -6.1212, -1.8351, 3.2745, 9.2485, 16.081, 23.868", \
            "-24.949, -23.451, -20.287, -14.828, -11.165, -6.7875, -1.6346, 4.4413, 11.501, 19.446", \
            "-31.173, -29.609, -26.451, -20.933, -17.224, -12.782, -7.4475, -1.3264, 5.7891, 13.993", \
            "-38.404, -36.837, -33.693, -28.091, -24.403, -19.898, -14.629, -8.3578, -0.99613, 7.3668", \
            "-46.953, -45.38, -42.29, -36.585, -32.858, -28.369, -23.025, -16.731, -9.236, -0.6498" \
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
            "23.771, 26.169, 30.207, 37.151, 49.505, 73.105, 119.88", \
            "25.084, 27.483, 31.52, 38.46, 50.814, 74.417, 121.19", \
            "27.272, 29.668, 33.702, 40.642, 52.999, 76.605, 123.38", \
            "31.484, 33.876, 37.905, 44.849, 57.215, 80.83, 127.61", \
            "38.817, 41.311, 45.452, 52.492, 64.912, 88.551, 135.35", \
            "49.898, 52.597, 56.975, 64.237, 76.814, 100.55, 147.38", \
            "65.333, 68.46, 73.345, 81.058, 93.894, 117.67, 164.53" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.289, 14.537, 20.837, 33.002, 57.588, 107.64, 208.98", \
            "11.277, 14.502, 20.818, 33.013, 57.598, 107.63, 208.98", \
            "11.283, 14.51, 20.832, 33.015, 57.597, 107.64, 208.98", \
            "11.381, 14.636, 20.925, 33.038, 57.601, 107.65, 208.98", \
            "12.146, 15.482, 21.658, 33.655, 57.997, 107.83, 209.03", \
            "14.007, 17.258, 23.3, 34.993, 58.984, 108.42, 209.34", \
            "17.526, 20.803, 26.645, 37.75, 60.913, 109.58, 209.9" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.865, 31.313, 35.329, 41.847, 52.937, 73.219, 112.83", \
            "30.18, 32.631, 36.645, 43.164, 54.255, 74.537, 114.15", \
            "32.416, 34.865, 38.876, 45.394, 56.487, 76.771, 116.39", \
            "36.872, 39.313, 43.318, 49.836, 60.935, 81.226, 120.85", \
            "45.069, 47.577, 51.669, 58.253, 69.395, 89.712, 129.35", \
            "57.389, 60.132, 64.534, 71.479, 82.921, 103.41, 143.08", \
            "75.055, 78.184, 83.12, 90.65, 102.58, 123.32, 163.08" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.529, 14.207, 19.447, 29.152, 48.3, 87.359, 166.98", \
            "11.586, 14.273, 19.42, 29.154, 48.304, 87.36, 166.98", \
            "11.583, 14.27, 19.429, 29.159, 48.306, 87.361, 166.98", \
            "11.585, 14.271, 19.464, 29.175, 48.313, 87.362, 166.98", \
            "12.262, 15.048, 20.146, 29.705, 48.653, 87.504, 167.04", \
            "14.364, 17.071, 22.054, 31.532, 50.139, 88.484, 167.55", \
            "17.622, 20.518, 25.568, 34.746, 52.776, 90.326, 168.59" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.623, 34.037, 38.098, 45.063, 57.429, 81.026, 127.8", \
            "33.194, 35.611, 39.672, 46.63, 58.994, 82.593, 129.36", \
            "36.344, 38.755, 42.818, 49.775, 62.144, 85.739, 132.51", \
            "42.273, 44.683, 48.742, 55.696, 68.064, 91.667, 138.44", \
            "51.662, 54.085, 58.158, 65.124, 77.508, 101.11, 147.89", \
            "64.894, 67.34, 71.431, 78.427, 90.83, 114.46, 161.24", \
            "83.027, 85.533, 89.689, 96.741, 109.19, 132.83, 179.62" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.343, 14.617, 20.904, 33.056, 57.631, 107.67, 208.99", \
            "11.315, 14.583, 20.875, 33.077, 57.652, 107.66, 208.99", \
            "11.432, 14.665, 20.899, 33.069, 57.643, 107.68, 208.99", \
            "11.36, 14.597, 20.913, 33.077, 57.659, 107.67, 208.99", \
            "11.631, 14.817, 21.045, 33.166, 57.706, 107.7, 208.99", \
            "11.847, 15.194, 21.352, 33.415, 57.852, 107.76, 209.02", \
            "12.869, 16.034, 22.043, 33.907, 58.154, 107.91, 209.07" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "46.532, 48.974, 52.982, 59.49, 70.573, 90.854, 130.47", \
            "48.072, 50.519, 54.527, 61.035, 72.12, 92.4, 132.02", \
            "51.198, 53.65, 57.655, 64.159, 75.241, 95.52, 135.14", \
            "57.042, 59.491, 63.5, 70.008, 81.093, 101.37, 140.99", \
            "65.869, 68.316, 72.327, 78.838, 89.923, 110.2, 149.82", \
            "78.04, 80.491, 84.503, 91.016, 102.1, 122.38, 162", \
            "94.338, 96.794, 100.81, 107.32, 118.42, 138.7, 178.31" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.446, 14.235, 19.473, 29.174, 48.337, 87.352, 166.98", \
            "11.555, 14.236, 19.445, 29.165, 48.313, 87.361, 166.98", \
            "11.544, 14.361, 19.379, 29.16, 48.35, 87.35, 166.97", \
            "11.602, 14.3, 19.411, 29.163, 48.315, 87.363, 166.98", \
            "11.564, 14.249, 19.433, 29.161, 48.311, 87.364, 166.98", \
            "11.602, 14.301, 19.41, 29.157, 48.308, 87.36, 166.97", \
            "11.603, 14.351, 19.408, 29.152, 48.345, 87.363, 166.98" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "D";
    }
  }
}
