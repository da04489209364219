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
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.478, 34.259, 33.853, 36.915, 46.446, 62.463, 85.275" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        sdf_cond : "D";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.812, 31.219, 33.25, 41.156, 54.812, 74.062, 100.55" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.478, 34.259, 33.853, 41.156, 54.812, 74.062, 100.55" \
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
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.553, 22.397, 20.46, 19.382, 19.475, 20.116, 26.969", \
            "24.725, 23.538, 21.647, 20.616, 20.6, 21.288, 27.172", \
            "26.616, 25.46, 23.522, 22.522, 22.382, 22.944, 26.531", \
            "30.475, 29.21, 27.397, 26.21, 25.647, 25.71, 26.163", \
            "37.725, 36.491, 34.788, 33.319, 31.928, 30.866, 30.436", \
            "48.272, 47.085, 45.272, 43.46, 41.413, 39.522, 37.944", \
            "63.335, 62.1, 60.163, 58.069, 55.53, 52.921, 50.382" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.106, 16.403, 13.059, 6.7155, -2.3158, -14.253, -29.097", \
            "19.309, 17.653, 14.122, 7.9029, -1.0658, -12.847, -27.722", \
            "21.434, 19.653, 16.153, 9.903, 1.0905, -10.66, -25.503", \
            "25.434, 23.778, 20.34, 14.122, 5.3404, -6.3471, -21.347", \
            "33.653, 32.028, 28.606, 22.544, 13.794, 1.8561, -13.644", \
            "46.169, 44.512, 41.169, 35.231, 26.637, 14.387, -1.8627", \
            "63.544, 61.919, 58.653, 52.872, 44.247, 31.934, 15.122" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.9233, -7.8296, -6.7358, -5.2358, -3.1108, -0.11084, 3.7642", \
            "-10.22, -9.1577, -8.0015, -6.564, -4.4702, -1.5171, 2.4517", \
            "-12.22, -11.22, -10.127, -8.6265, -6.5015, -3.5015, 0.37354", \
            "-16.408, -15.345, -13.908, -12.189, -9.814, -6.7827, -2.8921", \
            "-22.752, -21.658, -19.814, -17.689, -14.908, -11.595, -7.5952", \
            "-31.908, -30.673, -28.58, -25.939, -22.595, -18.595, -13.939", \
            "-43.939, -42.673, -40.47, -37.642, -33.877, -29.158, -23.619" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.6835, -2.2147, 0.75403, 5.9415, 13.66, 24.035, 37.348", \
            "-4.9022, -3.5116, -0.55847, 4.5665, 12.223, 22.566, 35.91", \
            "-7.2303, -5.7616, -2.7929, 2.3009, 9.9259, 20.395, 33.895", \
            "-11.84, -10.293, -7.2616, -2.1366, 5.6134, 16.332, 30.238", \
            "-19.777, -18.215, -15.059, -9.6835, -1.7772, 9.254, 23.942", \
            "-31.168, -29.543, -26.434, -20.902, -12.715, -1.3397, 14.067", \
            "-46.949, -45.371, -42.23, -36.582, -28.363, -16.676, -0.67566" \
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
