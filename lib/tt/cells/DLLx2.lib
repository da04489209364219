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
            "34.478, 34.276, 33.871, 36.861, 46.439, 62.388, 85.333" \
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
            "30.812, 31.161, 33.196, 41.248, 54.791, 74.03, 100.54" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.478, 34.276, 33.871, 41.248, 54.791, 74.03, 100.54" \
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
            "23.553, 22.348, 20.537, 19.394, 19.432, 20.051, 27.005", \
            "24.739, 23.499, 21.672, 20.68, 20.649, 21.271, 27.158", \
            "26.688, 25.486, 23.529, 22.547, 22.465, 22.988, 26.504", \
            "30.43, 29.259, 27.457, 26.28, 25.607, 25.731, 26.206", \
            "37.733, 36.565, 34.72, 33.249, 31.891, 30.931, 30.499", \
            "48.313, 47.133, 45.346, 43.408, 41.448, 39.533, 38.008", \
            "63.332, 62.1, 60.169, 58.086, 55.553, 52.97, 50.422" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.106, 16.468, 13.123, 6.6346, -2.2425, -14.243, -29.065", \
            "19.398, 17.631, 14.079, 7.8323, -1.0263, -12.854, -27.699", \
            "21.443, 19.714, 16.201, 9.9243, 1.1558, -10.593, -25.565", \
            "25.475, 23.824, 20.344, 14.208, 5.4198, -6.312, -21.42", \
            "33.642, 32.043, 28.63, 22.582, 13.858, 1.9034, -13.665", \
            "46.176, 44.481, 41.201, 35.222, 26.545, 14.383, -1.8677", \
            "63.51, 61.879, 58.64, 52.832, 44.21, 31.95, 15.088" \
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
            "-8.9233, -7.8809, -6.7403, -5.2165, -3.1452, -0.15788, 3.7565", \
            "-10.215, -9.1221, -8.0349, -6.5871, -4.4703, -1.5159, 2.4174", \
            "-12.214, -11.238, -10.145, -8.5772, -6.4851, -3.5255, 0.43025", \
            "-16.46, -15.37, -13.891, -12.172, -9.8349, -6.7881, -2.8384", \
            "-22.829, -21.623, -19.853, -17.651, -14.926, -11.557, -7.5945", \
            "-31.876, -30.628, -28.546, -25.915, -22.592, -18.517, -13.95", \
            "-43.928, -42.711, -40.525, -37.605, -33.834, -29.195, -23.593" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.6835, -2.1609, 0.69734, 5.9193, 13.643, 23.971, 37.36", \
            "-4.9305, -3.5053, -0.59742, 4.5104, 12.193, 22.541, 35.936", \
            "-7.1878, -5.781, -2.8452, 2.2833, 9.9291, 20.409, 33.866", \
            "-11.882, -10.333, -7.2408, -2.0709, 5.681, 16.374, 30.318", \
            "-19.767, -18.185, -15.045, -9.7498, -1.8312, 9.2581, 23.872", \
            "-31.185, -29.618, -26.384, -20.879, -12.698, -1.3641, 14.047", \
            "-46.961, -45.388, -42.298, -36.592, -28.378, -16.693, -0.7412" \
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
