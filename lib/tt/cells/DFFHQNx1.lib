/* DFFHQNx1_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_DFFHQNx1_tt) {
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
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 28.28, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "31.045, 30.983, 31.612, 33.241, 36.559, 48.384, 57.029, 67.012, 78.53, 91.323" \
          );
        }
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "26.652, 26.821, 28.744, 36.592, 42.255, 48.94, 56.685, 65.667, 76.042, 88.059" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        sdf_cond : "D";
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 28.28, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "49.087, 48.962, 49.63, 50.702, 52.894, 61.562, 68.711, 78.068, 90.332, 105.17" \
          );
        }
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "19.321, 20.431, 25.048, 34.073, 39.868, 46.697, 54.524, 63.596, 73.946, 85.894" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 28.28, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "49.087, 48.962, 49.63, 50.702, 52.894, 61.562, 68.711, 78.068, 90.332, 105.17" \
          );
        }
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "26.652, 26.821, 28.744, 36.592, 42.255, 48.94, 56.685, 65.667, 76.042, 88.059" \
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
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "10.168, 8.5291, 6.2839, 3.0266, 1.0907, -1.0548, -3.4878, -6.39, -9.6302, -13.452", \
            "11.478, 9.7872, 7.5462, 4.3839, 2.4169, 0.23472, -2.1973, -5.1263, -8.3709, -12.207", \
            "13.518, 11.918, 9.5736, 6.3584, 4.4213, 2.2972, -0.21495, -3.0678, -6.4582, -10.234", \
            "17.41, 15.842, 13.239, 9.7483, 7.6565, 5.4463, 2.8911, 0.019053, -3.3572, -7.1918", \
            "19.99, 18.373, 15.614, 11.83, 9.6958, 7.3639, 4.8777, 1.9008, -1.4343, -5.2785", \
            "23.015, 21.364, 18.444, 14.387, 12.133, 9.6907, 7.0925, 4.0606, 0.73087, -3.1311", \
            "26.641, 25.043, 21.996, 17.69, 15.189, 12.607, 9.7626, 6.6987, 3.2292, -0.7253", \
            "31.002, 29.307, 26.155, 21.514, 18.861, 16.009, 13.015, 9.7211, 6.1183, 2.1388", \
            "36.104, 34.372, 31.123, 26.208, 23.353, 20.324, 17.064, 13.537, 9.6309, 5.4912", \
            "42.063, 40.326, 36.993, 31.852, 28.819, 25.535, 22.089, 18.322, 14.229, 9.6646" \
          );
        }
        fall_constraint (constraint_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "3.2166, 1.5325, -1.7356, -8.0672, -12.477, -17.676, -23.619, -30.503, -38.406, -47.327", \
            "4.393, 2.6992, -0.54669, -6.7271, -11.069, -16.255, -22.191, -29.088, -36.972, -45.833", \
            "6.3699, 4.7709, 1.6217, -4.4643, -8.8264, -13.923, -19.95, -26.836, -34.783, -43.799", \
            "10.757, 9.0962, 5.9584, -0.10068, -4.5198, -9.7208, -15.926, -23.048, -31.322, -40.55", \
            "18.092, 16.419, 13.075, 6.9867, 2.5277, -2.7239, -9.1549, -16.704, -25.444, -35.443", \
            "22.893, 21.192, 17.797, 11.584, 7.1775, 1.9451, -4.5656, -12.253, -21.357, -31.659", \
            "28.652, 26.943, 23.435, 17.169, 12.747, 7.4255, 0.95564, -6.8696, -16.148, -26.917", \
            "35.343, 33.617, 30.185, 23.806, 19.378, 14.002, 7.5176, -0.3445, -9.7915, -20.908", \
            "43.402, 41.666, 38.215, 31.663, 27.242, 21.773, 15.225, 7.3245, -2.1643, -13.599" \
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
            "-3.9429, -2.7674, -0.99711, 1.4282, 2.9635, 4.8819, 7.0445, 9.5667, 12.516, 15.82", \
            "-5.0775, -4.1474, -2.3924, 0.1427, 1.734, 3.5719, 5.7703, 8.3007, 11.288, 14.667", \
            "-7.1467, -6.1876, -4.3795, -1.8894, -0.23922, 1.5864, 3.8349, 6.4068, 9.3984, 12.77", \
            "-10.113, -9.0656, -7.2452, -4.6815, -3.0844, -1.2278, 0.92714, 3.4573, 6.4694, 9.8277", \
            "-12.065, -10.902, -8.9919, -6.3731, -4.7609, -2.9503, -0.7652, 1.8002, 4.6345, 7.9886", \
            "-14.363, -13.193, -11.114, -8.4224, -6.7735, -4.8434, -2.6606, -0.079428, 2.7419, 6.0073", \
            "-17.147, -15.815, -13.721, -10.807, -9.0456, -7.0751, -4.8234, -2.258, 0.5986, 3.8905", \
            "-20.201, -18.858, -16.698, -13.614, -11.844, -9.7632, -7.4288, -4.7682, -1.8691, 1.4669", \
            "-23.795, -22.488, -20.237, -17.074, -15.192, -13.028, -10.574, -7.8651, -4.8129, -1.4389", \
            "-27.958, -26.577, -24.307, -21.155, -19.223, -17.063, -14.553, -11.67, -8.4983, -5.0026" \
          );
        }
        fall_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "11.621, 13.074, 16.08, 21.602, 25.335, 29.653, 34.915, 40.87, 47.801, 55.824", \
            "9.9615, 11.442, 14.42, 20.007, 23.716, 28.212, 33.391, 39.531, 46.515, 54.5", \
            "7.9662, 9.4278, 12.432, 18.092, 21.867, 26.353, 31.539, 37.682, 44.721, 52.764", \
            "5.6265, 7.0603, 10.098, 15.751, 19.616, 24.11, 29.395, 35.576, 42.594, 50.69", \
            "4.2715, 5.6883, 8.6286, 14.482, 18.341, 22.96, 28.345, 34.53, 41.616, 49.676", \
            "2.5512, 3.8919, 6.8779, 12.842, 16.842, 21.564, 27.059, 33.45, 40.566, 48.674", \
            "0.45857, 1.7211, 4.6502, 10.829, 15.043, 19.98, 25.739, 32.241, 39.591, 47.844", \
            "-2.1466, -0.93302, 1.8393, 8.1229, 12.547, 17.788, 23.798, 30.641, 38.291, 46.877", \
            "-5.1679, -4.0291, -1.4132, 4.7581, 9.3338, 14.855, 21.248, 28.543, 36.534, 45.491", \
            "-8.5762, -7.4997, -5.1009, 0.70524, 5.2914, 10.976, 17.833, 25.539, 34.111, 43.482" \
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
            "50.374, 55.439, 63.67, 77.332, 101.61, 148.55, 241.9", \
            "53.413, 58.477, 66.709, 80.374, 104.65, 151.59, 244.94", \
            "59.061, 64.127, 72.359, 86.021, 110.3, 157.24, 250.59", \
            "67.819, 72.887, 81.121, 94.785, 119.06, 166.01, 259.35", \
            "80.181, 85.254, 93.489, 107.15, 131.43, 178.37, 271.72", \
            "97.316, 102.39, 110.63, 124.3, 148.58, 195.52, 288.87" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.568, 25.636, 38.2, 62.248, 110.99, 210.62, 413.03", \
            "18.594, 25.598, 38.2, 62.231, 111, 210.62, 413.03", \
            "18.628, 25.655, 38.139, 62.24, 110.99, 210.62, 413.03", \
            "18.585, 25.599, 38.202, 62.236, 111, 210.62, 413.04", \
            "18.579, 25.63, 38.209, 62.253, 111, 210.63, 413.04", \
            "18.624, 25.615, 38.214, 62.242, 111.01, 210.62, 413.04", \
            "18.614, 25.707, 38.222, 62.293, 111.03, 210.64, 413.04" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.135, 53.65, 62.358, 75.35, 96.947, 137.01, 215.75", \
            "49.671, 55.194, 63.894, 76.89, 98.486, 138.56, 217.29", \
            "52.711, 58.234, 66.938, 79.935, 101.54, 141.61, 220.35", \
            "58.448, 63.973, 72.674, 85.674, 107.28, 147.36, 226.1", \
            "67.408, 72.924, 81.623, 94.625, 116.23, 156.31, 235.07", \
            "80.117, 85.627, 94.331, 107.35, 128.96, 169.05, 247.83", \
            "97.946, 103.44, 112.12, 125.14, 146.75, 186.85, 265.65" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.794, 26.099, 36.443, 55.234, 92.358, 168.86, 326.34", \
            "19.724, 26.169, 36.448, 55.23, 92.371, 168.87, 326.34", \
            "19.836, 26.188, 36.495, 55.251, 92.377, 168.88, 326.35", \
            "19.751, 26.202, 36.476, 55.248, 92.387, 168.88, 326.35", \
            "19.76, 26.208, 36.487, 55.252, 92.388, 168.88, 326.35", \
            "19.916, 26.292, 36.581, 55.321, 92.419, 168.9, 326.36", \
            "19.938, 26.341, 36.605, 55.333, 92.413, 168.89, 326.36" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
