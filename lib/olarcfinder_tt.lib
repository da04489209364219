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
            "29.525, 29.587, 30.462, 36.025, 48.025, 66.618, 90.743" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.454, 26.641, 28.704, 36.579, 48.891, 65.704, 88.079" \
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
            "37.449, 37.449, 38.262, 42.512, 54.199, 74.293, 103.04" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.123, 20.373, 24.998, 33.998, 46.686, 63.561, 85.936" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.449, 37.449, 38.262, 42.512, 54.199, 74.293, 103.04" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.454, 26.641, 28.704, 36.579, 48.891, 65.704, 88.079" \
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
            "9.8053, 8.274, 5.9928, 2.8678, -1.1322, -6.4447, -13.445", \
            "11.055, 9.4928, 7.3053, 4.1803, 0.1803, -5.1322, -12.195", \
            "13.118, 11.586, 9.3991, 6.274, 2.149, -3.1635, -10.288", \
            "17.024, 15.462, 12.899, 9.5241, 5.274, -0.10095, -7.2885", \
            "22.587, 20.962, 18.118, 14.243, 9.6178, 3.9928, -3.1947", \
            "30.524, 28.899, 25.774, 21.243, 15.868, 9.6178, 2.0553", \
            "41.649, 39.93, 36.618, 31.587, 25.337, 18.149, 9.5866" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.6978, 1.0728, -2.146, -8.396, -17.896, -30.709, -47.459", \
            "3.854, 2.229, -0.896, -7.021, -16.459, -29.209, -46.021", \
            "5.9165, 4.3853, 1.2603, -4.8022, -14.24, -27.052, -43.927", \
            "10.354, 8.6665, 5.5415, -0.48975, -10.021, -23.271, -40.74", \
            "17.698, 15.979, 12.667, 6.604, -3.0835, -16.99, -35.615", \
            "28.229, 26.541, 23.167, 16.854, 7.1353, -7.1773, -27.115", \
            "43.041, 41.323, 37.823, 31.385, 21.51, 7.0415, -13.896" \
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
            "-3.9429, -2.8804, -1.0679, 1.3696, 4.8071, 9.5571, 15.807", \
            "-5.1304, -4.1929, -2.4429, 0.057129, 3.5571, 8.3071, 14.62", \
            "-7.2554, -6.1929, -4.4429, -1.9429, 1.5571, 6.3696, 12.745", \
            "-10.193, -9.1304, -7.2554, -4.7554, -1.2554, 3.4946, 9.8071", \
            "-14.505, -13.255, -11.193, -8.4429, -4.8804, -0.13037, 5.9946", \
            "-20.349, -18.974, -16.724, -13.693, -9.8179, -4.8179, 1.4321", \
            "-28.099, -26.724, -24.474, -21.224, -17.068, -11.755, -5.0679" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.466, 12.966, 15.903, 21.466, 29.591, 40.778, 55.653", \
            "9.8405, 11.278, 14.216, 19.903, 28.091, 39.403, 54.34", \
            "7.7467, 9.1842, 12.184, 17.934, 26.153, 37.528, 52.653", \
            "5.3092, 6.8405, 9.778, 15.559, 23.934, 35.434, 50.559", \
            "2.0436, 3.4186, 6.3561, 12.481, 21.262, 33.137, 48.45", \
            "-2.8939, -1.6595, 1.1373, 7.4811, 17.262, 30.231, 46.544", \
            "-9.6283, -8.5189, -6.0189, -0.26111, 10.114, 24.801, 42.926" \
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
            "23.383, 24.32, 27.633, 36.508, 51.008, 71.758, 99.07" \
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
            "18.529, 19.341, 23.154, 31.466, 44.091, 60.81, 82.685" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.383, 24.32, 27.633, 36.508, 51.008, 71.758, 99.07" \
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
            "1.297, -0.1405, -2.9842, -8.953, -18.516, -31.328, -47.516", \
            "2.3908, 0.95325, -1.8593, -7.6093, -17.14, -29.953, -46.203", \
            "4.5782, 3.0158, 0.172, -5.6093, -15.047, -27.984, -44.484", \
            "9.2033, 7.5783, 4.4533, -1.578, -11.39, -24.64, -41.922", \
            "17.016, 15.297, 11.985, 5.6408, -4.6718, -18.859, -37.172", \
            "28.203, 26.453, 23.078, 16.578, 6.1095, -8.8905, -28.766", \
            "42.891, 41.266, 37.86, 31.328, 21.016, 5.9845, -14.766" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.215, 13.09, 11.84, 10.965, 11.684, 15.215, 24.27", \
            "15.543, 14.356, 13.043, 12.231, 12.856, 16.121, 24.684", \
            "17.731, 16.543, 15.043, 14.043, 14.293, 16.887, 24.231", \
            "22.004, 20.754, 19.129, 17.442, 16.629, 17.785, 22.535", \
            "29.004, 27.754, 25.692, 23.129, 20.848, 19.785, 21.051", \
            "39.27, 37.832, 35.457, 32.02, 28.145, 24.52, 22.145", \
            "53.895, 52.332, 49.582, 45.457, 40.395, 34.707, 29.02" \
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
            "2.4902, 4.0527, 7.1777, 13.178, 22.521, 35.084, 51.615", \
            "1.3027, 2.8652, 5.8027, 11.803, 21.053, 33.615, 50.178", \
            "-0.82227, 0.74023, 3.7402, 9.6152, 18.959, 31.646, 48.365", \
            "-5.0098, -3.3848, -0.25977, 5.8027, 15.365, 28.49, 45.615", \
            "-11.822, -10.197, -6.9473, -0.57227, 9.4902, 23.365, 41.303", \
            "-21.604, -19.885, -16.666, -10.229, 0.021484, 14.772, 34.209", \
            "-34.572, -32.947, -29.572, -23.166, -12.979, 1.709, 22.147" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.2865, -8.2865, -7.0365, -5.1615, -2.1615, 2.276, 8.6822", \
            "-10.537, -9.5678, -8.3178, -6.4115, -3.5678, 0.901, 7.3385", \
            "-12.63, -11.693, -10.38, -8.3803, -5.5678, -1.224, 5.1822", \
            "-16.849, -15.787, -14.068, -11.787, -8.7553, -4.5678, 1.6823", \
            "-22.912, -21.724, -19.724, -16.912, -13.349, -8.9115, -3.0678", \
            "-31.427, -30.083, -27.755, -24.412, -20.13, -14.818, -8.2865", \
            "-43.365, -41.99, -39.396, -35.583, -30.677, -24.646, -17.115" \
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
