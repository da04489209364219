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
            "27.543, 27.964, 30.514, 38.617, 52.092, 71.681, 99.186" \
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
            "19.817, 20.258, 23.652, 31.724, 44.237, 61.209, 83.051" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.543, 27.964, 30.514, 38.617, 52.092, 71.681, 99.186" \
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
            "3.476, 1.8464, -1.0633, -7.0354, -16.797, -29.967, -46.925", \
            "4.6205, 2.9397, 0.028381, -5.7867, -15.407, -28.562, -45.535", \
            "6.6756, 5.0517, 1.9697, -3.7629, -13.356, -26.515, -43.625", \
            "11.256, 9.4792, 6.2592, 0.22077, -9.5287, -23.107, -40.725", \
            "18.944, 17.224, 13.823, 7.4683, -2.6629, -16.961, -35.553", \
            "30.148, 28.402, 25.024, 18.565, 8.2599, -6.6666, -26.695", \
            "44.547, 42.852, 39.547, 33.135, 22.971, 8.3636, -12.222" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.196, 17.922, 16.288, 15.713, 15.96, 16.554, 25.29", \
            "20.421, 19.135, 17.48, 16.876, 17.032, 17.731, 25.502", \
            "22.544, 21.262, 19.626, 18.867, 18.761, 19.24, 24.658", \
            "26.58, 25.297, 23.677, 22.442, 21.841, 21.845, 22.328", \
            "33.832, 32.44, 30.607, 28.845, 27.392, 26.277, 24.874", \
            "43.681, 42.272, 40.139, 37.813, 35.701, 33.578, 31.182", \
            "57.138, 55.69, 52.97, 49.934, 47.345, 44.817, 41.787" \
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
            "2.9053, 4.5157, 7.6366, 13.689, 22.95, 35.434, 51.895", \
            "1.7247, 3.2461, 6.3359, 12.303, 21.556, 34, 50.516", \
            "-0.3292, 1.2205, 4.1947, 10.157, 19.427, 32.028, 48.66", \
            "-4.4369, -2.8305, 0.28192, 6.4022, 15.902, 28.912, 46.043", \
            "-11.163, -9.5058, -6.272, 0.10812, 10.164, 23.95, 41.865", \
            "-20.684, -19.016, -15.722, -9.3572, 0.98652, 15.625, 34.965", \
            "-33.315, -31.635, -28.366, -21.957, -11.716, 2.9086, 23.388" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.4045, -7.5196, -6.0837, -4.1871, -1.0667, 3.3763, 9.8076", \
            "-9.6254, -8.7126, -7.4487, -5.5705, -2.5234, 2.0213, 8.4893", \
            "-11.678, -10.746, -9.4533, -7.4963, -4.5244, -0.14375, 6.3314", \
            "-15.916, -14.813, -13.078, -10.851, -7.7824, -3.535, 2.815", \
            "-21.75, -20.493, -18.475, -15.678, -12.191, -7.8208, -1.9051", \
            "-29.828, -28.443, -26.107, -22.887, -18.686, -13.463, -6.9616", \
            "-41.162, -39.67, -37.108, -33.542, -28.862, -22.928, -15.446" \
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
