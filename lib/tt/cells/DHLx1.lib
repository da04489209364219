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
            "27.543, 27.981, 30.543, 38.575, 52.137, 71.708, 99.208" \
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
            "19.817, 20.254, 23.692, 31.674, 44.237, 61.143, 83.018" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.543, 27.981, 30.543, 38.575, 52.137, 71.708, 99.208" \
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
            "3.476, 1.8509, -0.9928, -6.9615, -16.774, -29.93, -46.93", \
            "4.5385, 2.976, 0.038452, -5.8053, -15.43, -28.555, -45.555", \
            "6.6635, 5.0385, 2.0072, -3.774, -13.337, -26.493, -43.68", \
            "11.195, 9.4447, 6.2572, 0.22595, -9.5866, -23.087, -40.743", \
            "19.007, 17.195, 13.851, 7.5072, -2.7428, -17.024, -35.587", \
            "30.132, 28.382, 25.007, 18.507, 8.226, -6.7115, -26.712", \
            "44.539, 42.835, 39.492, 33.054, 22.992, 8.3353, -12.227" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.196, 17.946, 16.321, 15.633, 15.883, 16.524, 25.319", \
            "20.446, 19.164, 17.508, 16.883, 17.102, 17.711, 25.522", \
            "22.477, 21.227, 19.602, 18.836, 18.774, 19.258, 24.671", \
            "26.508, 25.227, 23.664, 22.477, 21.852, 21.758, 22.343", \
            "33.758, 32.414, 30.555, 28.852, 27.383, 26.227, 24.883", \
            "43.703, 42.328, 40.11, 37.797, 35.672, 33.547, 31.188", \
            "57.148, 55.617, 52.976, 49.875, 47.313, 44.844, 41.813" \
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
            "2.9053, 4.5303, 7.6553, 13.687, 22.936, 35.437, 51.968", \
            "1.7178, 3.2803, 6.3115, 12.28, 21.468, 34.03, 50.53", \
            "-0.37598, 1.1865, 4.249, 10.093, 19.343, 32.03, 48.655", \
            "-4.4385, -2.9072, 0.31152, 6.374, 15.937, 28.937, 45.999", \
            "-11.157, -9.4697, -6.2197, 0.092773, 10.187, 23.999, 41.843", \
            "-20.626, -19.001, -15.688, -9.3447, 0.96777, 15.624, 34.937", \
            "-33.313, -31.564, -28.314, -21.907, -11.72, 2.9053, 23.374" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.4045, -7.4983, -6.1233, -4.1858, -1.1233, 3.408, 9.8142", \
            "-9.6545, -8.6858, -7.4358, -5.5295, -2.4983, 1.9705, 8.5017", \
            "-11.748, -10.748, -9.4358, -7.4983, -4.5608, -0.12329, 6.3767", \
            "-15.92, -14.764, -13.045, -10.858, -7.8264, -3.4514, 2.7986", \
            "-21.701, -20.42, -18.389, -15.701, -12.201, -7.8577, -1.9202", \
            "-29.78, -28.389, -26.139, -22.795, -18.701, -13.389, -6.9514", \
            "-41.154, -39.654, -37.139, -33.53, -28.811, -22.944, -15.506" \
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
