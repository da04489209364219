/* Test input, kept as written by make lib at commit 12f46b7, before every deck clocked its start state in.
   The direct runs of tests/test_verify.py refute six of its setup and hold values. */
/* Written by olarcfinder */
/* Made by make lib CORNER=tt: python3 -m olarcfinder characterize per cell, then this merge */
/* Command: python3 -m olarcfinder.liberty merge --name olarcfinder_tt -o build/lib/tt/olarcfinder_tt.lib --note 'Made by make lib CORNER=tt: python3 -m olarcfinder characterize per cell, then this merge' build/lib/tt/cells/DFFHQNx1.lib build/lib/tt/cells/DHLx1.lib */
library (olarcfinder_tt) {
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
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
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
      capacitance : 0.470713;
      rise_capacitance : 0.470713;
      fall_capacitance : 0.468251;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        sdf_cond : "~D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.147, 27.397, 28.772, 35.21, 48.335, 67.116, 91.335" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.355, 26.605, 28.667, 36.605, 49.042, 65.917, 88.48" \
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
            "35.666, 35.791, 36.791, 41.479, 53.479, 74.291, 103.29" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.826, 20.139, 24.889, 33.951, 46.576, 63.451, 85.826" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "35.666, 35.791, 36.791, 41.479, 53.479, 74.291, 103.29" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.355, 26.605, 28.667, 36.605, 49.042, 65.917, 88.48" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.539843;
      rise_capacitance : 0.539843;
      fall_capacitance : 0.539194;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.9609, 8.3359, 6.0547, 2.8359, -1.2266, -6.5391, -13.539", \
            "11.211, 9.5859, 7.3359, 4.1484, 0.085938, -5.2266, -12.289", \
            "13.273, 11.742, 9.3672, 6.1484, 2.0859, -3.2891, -10.414", \
            "17.211, 15.586, 12.961, 9.4609, 5.2109, -0.22656, -7.4141", \
            "22.773, 21.148, 18.211, 14.211, 9.5234, 3.8984, -3.2891", \
            "30.742, 29.055, 25.992, 21.367, 15.898, 9.5859, 1.9609", \
            "41.961, 40.242, 36.898, 31.773, 25.523, 18.242, 9.6172" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.98572, -0.54553, -3.9518, -10.202, -19.639, -32.139, -48.514", \
            "2.1732, 0.61072, -2.6393, -8.7643, -18.202, -30.702, -47.139", \
            "4.2982, 2.767, -0.45178, -6.5143, -15.889, -28.577, -45.077", \
            "8.7045, 7.0795, 3.9545, -2.1705, -11.796, -24.921, -42.014", \
            "15.861, 14.142, 10.923, 4.767, -5.0455, -18.952, -37.202", \
            "26.173, 24.423, 21.048, 14.736, 4.9232, -9.4518, -29.264", \
            "40.58, 38.876, 35.376, 28.845, 18.783, 4.3138, -16.624" \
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
            "-3.891, -2.766, -1.016, 1.4215, 4.859, 9.609, 15.859", \
            "-5.0472, -4.1722, -2.3597, 0.14026, 3.5465, 8.359, 14.609", \
            "-7.1722, -6.1722, -4.3597, -1.8597, 1.6403, 6.4528, 12.765", \
            "-10.141, -9.0785, -7.2035, -4.641, -1.2347, 3.5153, 9.8278", \
            "-14.391, -13.204, -11.141, -8.391, -4.8285, -0.078491, 6.0465", \
            "-20.235, -18.922, -16.672, -13.641, -9.766, -4.766, 1.484", \
            "-28.079, -26.704, -24.454, -21.203, -17.047, -11.735, -5.0472" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.05, 12.488, 15.425, 20.988, 29.019, 40.207, 55.144", \
            "9.4254, 10.863, 13.707, 19.394, 27.519, 38.894, 53.832", \
            "7.1442, 8.6442, 11.644, 17.3, 25.519, 36.957, 52.082", \
            "4.5817, 6.0192, 8.9567, 14.738, 23.113, 34.675, 49.894", \
            "0.76916, 2.1442, 5.0192, 11.144, 20.019, 32.082, 47.519", \
            "-4.7308, -3.5746, -0.85584, 5.3004, 14.988, 28.144, 44.769", \
            "-12.122, -11.012, -8.6058, -3.2308, 6.5817, 21.175, 39.582" \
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
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.856, 53.919, 62.15, 75.815, 100.09, 147.03, 240.38", \
            "50.374, 55.439, 63.67, 77.333, 101.61, 148.55, 241.9", \
            "53.413, 58.477, 66.709, 80.375, 104.65, 151.59, 244.94", \
            "59.061, 64.128, 72.359, 86.021, 110.3, 157.24, 250.59", \
            "67.819, 72.888, 81.121, 94.786, 119.06, 166, 259.35", \
            "80.181, 85.254, 93.489, 107.15, 131.43, 178.37, 271.72", \
            "97.316, 102.39, 110.63, 124.3, 148.58, 195.52, 288.87" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.568, 25.637, 38.2, 62.248, 110.99, 210.62, 413.03", \
            "18.594, 25.598, 38.2, 62.232, 111, 210.62, 413.03", \
            "18.628, 25.655, 38.139, 62.24, 111, 210.62, 413.03", \
            "18.585, 25.6, 38.202, 62.236, 111, 210.62, 413.04", \
            "18.579, 25.631, 38.209, 62.253, 111, 210.63, 413.04", \
            "18.624, 25.615, 38.214, 62.242, 111.01, 210.62, 413.04", \
            "18.614, 25.707, 38.222, 62.293, 111.03, 210.64, 413.04" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.137, 53.652, 62.359, 75.351, 96.942, 136.97, 215.63", \
            "49.672, 55.196, 63.895, 76.891, 98.482, 138.51, 217.18", \
            "52.713, 58.235, 66.939, 79.937, 101.53, 141.57, 220.24", \
            "58.449, 63.974, 72.675, 85.675, 107.28, 147.33, 226.01", \
            "67.409, 72.924, 81.623, 94.626, 116.23, 156.3, 235", \
            "80.117, 85.627, 94.331, 107.35, 128.96, 169.05, 247.78", \
            "97.946, 103.44, 112.12, 125.14, 146.75, 186.85, 265.63" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.794, 26.099, 36.443, 55.234, 92.361, 168.88, 326.35", \
            "19.724, 26.169, 36.448, 55.23, 92.374, 168.88, 326.35", \
            "19.836, 26.188, 36.495, 55.251, 92.379, 168.89, 326.36", \
            "19.751, 26.203, 36.476, 55.248, 92.388, 168.89, 326.36", \
            "19.76, 26.208, 36.487, 55.252, 92.388, 168.89, 326.36", \
            "19.916, 26.292, 36.581, 55.321, 92.419, 168.9, 326.36", \
            "19.938, 26.342, 36.605, 55.333, 92.413, 168.89, 326.36" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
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
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.293, 23.356, 26.731, 35.793, 50.356, 70.731, 97.2" \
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
            "17.637, 18.762, 23.012, 31.887, 44.637, 61.825, 83.981" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.293, 23.356, 26.731, 35.793, 50.356, 70.731, 97.2" \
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
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.05188, -1.3644, -4.2081, -10.208, -19.521, -31.958, -47.552", \
            "1.0731, -0.30188, -3.0519, -8.8644, -18.114, -30.552, -46.239", \
            "3.1981, 1.7606, -1.0831, -6.8331, -16.083, -28.646, -44.646", \
            "7.8544, 6.2294, 3.1044, -2.8956, -12.521, -25.583, -42.396", \
            "15.292, 13.667, 10.354, 4.0419, -6.0831, -20.083, -38.083", \
            "26.229, 24.542, 21.167, 14.667, 4.2919, -10.583, -30.271", \
            "40.729, 39.042, 35.729, 29.104, 18.667, 3.7294, -16.833" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.763, 11.637, 10.2, 9.3875, 10.325, 14.013, 23.067", \
            "14.059, 12.934, 11.434, 10.559, 11.372, 14.778, 23.341", \
            "16.247, 15.059, 13.497, 12.309, 12.747, 15.434, 22.669", \
            "20.544, 19.356, 17.606, 15.544, 14.919, 16.106, 20.762", \
            "27.544, 26.294, 24.231, 21.294, 18.669, 17.606, 18.794", \
            "37.825, 36.45, 34.013, 30.513, 26.138, 21.825, 19.325", \
            "52.575, 51.013, 48.263, 44.138, 39.012, 32.888, 25.887" \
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
            "3.009, 4.634, 7.759, 13.79, 23.04, 35.478, 51.915", \
            "1.8215, 3.384, 6.4153, 12.353, 21.54, 34.04, 50.54", \
            "-0.24097, 1.259, 4.3215, 10.259, 19.415, 32.04, 48.665", \
            "-4.3347, -2.7722, 0.44653, 6.509, 16.009, 28.947, 46.009", \
            "-10.96, -9.3347, -6.0847, 0.22778, 10.228, 24.04, 41.884", \
            "-20.46, -18.835, -15.522, -9.1785, 1.009, 15.665, 34.978", \
            "-33.147, -31.491, -28.241, -21.835, -11.647, 2.9778, 23.353" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.0414, -7.1664, -5.6664, -3.5414, -0.22888, 4.4899, 11.084", \
            "-9.2601, -8.2914, -6.8539, -4.8539, -1.6351, 3.1149, 9.7399", \
            "-11.354, -10.416, -8.9164, -6.7914, -3.6664, 1.0524, 7.7399", \
            "-15.463, -14.401, -12.588, -10.213, -7.0258, -2.4633, 4.1617", \
            "-21.244, -19.963, -17.932, -15.182, -11.557, -6.932, -0.71326", \
            "-29.51, -28.12, -25.791, -22.526, -18.338, -12.932, -6.2133", \
            "-41.073, -39.573, -37.057, -33.432, -28.768, -22.846, -15.409" \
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
            "21.73, 25.512, 32.153, 44.262, 67.755, 114.52, 207.95", \
            "22.987, 26.766, 33.412, 45.523, 69.019, 115.79, 209.21", \
            "25.117, 28.892, 35.536, 47.655, 71.159, 117.93, 211.35", \
            "29.16, 32.951, 39.611, 51.743, 75.261, 122.04, 215.47", \
            "35.818, 39.736, 46.527, 58.754, 82.307, 129.1, 222.54", \
            "45.633, 49.791, 56.783, 69.119, 92.772, 139.64, 233.09", \
            "59.112, 63.799, 71.248, 83.815, 107.49, 154.39, 247.94" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.738, 18.99, 31.254, 56.084, 106.49, 208.33, 412.88", \
            "12.765, 19.003, 31.259, 56.09, 106.5, 208.33, 412.88", \
            "12.746, 18.999, 31.258, 56.084, 106.49, 208.33, 412.88", \
            "12.999, 19.111, 31.322, 56.113, 106.52, 208.33, 412.88", \
            "13.773, 19.86, 31.928, 56.533, 106.74, 208.4, 412.9", \
            "15.479, 21.389, 33.118, 57.366, 107.21, 208.67, 413.05", \
            "18.639, 24.409, 35.496, 58.941, 108.09, 209.08, 413.27" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.535, 29.216, 35.354, 45.913, 65.728, 104.95, 183.38", \
            "26.795, 30.474, 36.614, 47.18, 67.007, 106.23, 184.66", \
            "28.993, 32.668, 38.81, 49.39, 69.237, 108.47, 186.89", \
            "33.331, 37.006, 43.156, 53.757, 73.641, 112.89, 191.31", \
            "40.777, 44.61, 50.923, 61.627, 81.579, 120.88, 199.31", \
            "51.804, 55.956, 62.61, 73.583, 93.717, 133.15, 211.62", \
            "67.553, 72.253, 79.503, 90.896, 111.19, 150.71, 229.35" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.046, 16.974, 26.499, 45.417, 84.049, 162.62, 321.26", \
            "12.011, 16.974, 26.488, 45.412, 84.043, 162.62, 321.26", \
            "12.035, 16.974, 26.499, 45.411, 84.038, 162.61, 321.26", \
            "12.133, 17.065, 26.553, 45.428, 84.039, 162.61, 321.26", \
            "12.998, 18.006, 27.255, 45.926, 84.267, 162.71, 321.29", \
            "14.764, 19.723, 28.81, 47.15, 85.108, 163.15, 321.5", \
            "17.724, 22.676, 31.509, 49.27, 86.426, 163.88, 321.86" \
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
            "36.948, 40.692, 47.311, 59.426, 82.94, 129.73, 223.16", \
            "38.465, 42.212, 48.828, 60.942, 84.46, 131.24, 224.68", \
            "41.528, 45.276, 51.901, 64.016, 87.527, 134.32, 227.75", \
            "47.192, 50.942, 57.56, 69.671, 93.186, 139.97, 233.41", \
            "55.578, 59.328, 65.957, 78.069, 101.58, 148.36, 241.8", \
            "67.363, 71.114, 77.753, 89.865, 113.36, 160.15, 253.58", \
            "83.206, 86.96, 93.608, 105.73, 129.23, 176, 269.44" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.748, 19.026, 31.265, 56.108, 106.52, 208.32, 412.87", \
            "12.752, 19.004, 31.255, 56.083, 106.52, 208.33, 412.88", \
            "12.802, 19.031, 31.288, 56.117, 106.52, 208.33, 412.88", \
            "12.747, 19.003, 31.25, 56.084, 106.52, 208.33, 412.88", \
            "12.685, 19.001, 31.265, 56.116, 106.53, 208.32, 412.88", \
            "12.801, 19.007, 31.262, 56.118, 106.52, 208.32, 412.88", \
            "12.789, 19, 31.27, 56.124, 106.52, 208.33, 412.88" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.485, 38.181, 44.271, 54.91, 74.833, 114.15, 192.59", \
            "36.011, 39.71, 45.803, 56.44, 76.363, 115.68, 194.12", \
            "39.023, 42.721, 48.817, 59.452, 79.38, 118.71, 197.15", \
            "44.584, 48.279, 54.371, 65.014, 84.943, 124.28, 202.74", \
            "53.293, 57.003, 63.109, 73.767, 93.709, 133.06, 211.54", \
            "65.913, 69.649, 75.789, 86.474, 106.44, 145.82, 224.33", \
            "83.695, 87.518, 93.735, 104.49, 124.49, 163.88, 242.44" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.093, 17, 26.475, 45.431, 84.028, 162.64, 321.26", \
            "12.17, 17.013, 26.511, 45.427, 84.039, 162.64, 321.26", \
            "12.097, 16.951, 26.495, 45.405, 84.037, 162.64, 321.26", \
            "12.16, 17.018, 26.508, 45.435, 84.036, 162.64, 321.26", \
            "12.208, 17.146, 26.576, 45.488, 84.052, 162.65, 321.27", \
            "12.591, 17.358, 26.79, 45.594, 84.14, 162.68, 321.28", \
            "13.253, 18.005, 27.242, 45.915, 84.304, 162.75, 321.3" \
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
