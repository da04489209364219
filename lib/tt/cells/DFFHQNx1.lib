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
            "31.011, 30.979, 31.542, 36.542, 48.309, 67.09, 91.309" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.652, 26.777, 28.777, 36.589, 48.933, 65.714, 88.089" \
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
            "49.139, 48.92, 49.56, 52.857, 61.545, 78.076, 105.2" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.321, 20.446, 25.009, 34.05, 46.696, 63.613, 85.941" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "49.139, 48.92, 49.56, 52.857, 61.545, 78.076, 105.2" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.652, 26.777, 28.777, 36.589, 48.933, 65.714, 88.089" \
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
            "10.168, 8.5435, 6.2622, 3.0435, -1.0815, -6.394, -13.457", \
            "11.45, 9.7622, 7.5122, 4.3872, 0.23096, -5.0815, -12.207", \
            "13.512, 11.887, 9.606, 6.3872, 2.2622, -3.1128, -10.3", \
            "17.419, 15.793, 13.231, 9.731, 5.3872, -0.050293, -7.2378", \
            "22.981, 21.356, 18.419, 14.418, 9.731, 4.106, -3.144", \
            "30.95, 29.262, 26.137, 21.512, 16.044, 9.731, 2.106", \
            "42.075, 40.356, 37.012, 31.887, 25.544, 18.356, 9.6685" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.2166, 1.4978, -1.7209, -8.0647, -17.69, -30.502, -47.315", \
            "4.3103, 2.6853, -0.5022, -6.721, -16.252, -29.065, -45.877", \
            "6.3728, 4.8415, 1.6228, -4.4397, -13.94, -26.877, -43.815", \
            "10.779, 9.0916, 5.9666, -0.15845, -9.7835, -23.096, -40.565", \
            "18.123, 16.404, 13.092, 6.9353, -2.7522, -16.752, -35.44", \
            "28.56, 26.873, 23.435, 17.217, 7.4041, -6.846, -26.846", \
            "43.373, 41.654, 38.154, 31.717, 21.779, 7.3103, -13.565" \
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
            "-3.9429, -2.8179, -1.0679, 1.4321, 4.8696, 9.5678, 15.818", \
            "-5.0991, -4.1616, -2.4116, 0.15088, 3.5571, 8.3071, 14.62", \
            "-7.2241, -6.1616, -4.4116, -1.9116, 1.5884, 6.4009, 12.714", \
            "-10.193, -9.0679, -7.2554, -4.6929, -1.2866, 3.4634, 9.8384", \
            "-14.443, -13.193, -11.13, -8.3804, -4.8179, -0.13037, 6.0571", \
            "-20.224, -18.912, -16.662, -13.63, -9.7554, -4.7554, 1.4428", \
            "-27.974, -26.599, -24.349, -21.162, -17.005, -11.693, -5.0054" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.621, 13.121, 16.059, 21.621, 29.652, 40.902, 55.777", \
            "9.9648, 11.496, 14.434, 20.027, 28.215, 39.527, 54.465", \
            "7.9648, 9.4023, 12.402, 18.059, 26.277, 37.652, 52.715", \
            "5.6211, 7.0586, 10.09, 15.777, 24.09, 35.59, 50.715", \
            "2.5117, 3.8867, 6.8242, 12.856, 21.543, 33.418, 48.668", \
            "-2.0977, -0.94141, 1.8555, 8.1055, 17.793, 30.668, 46.855", \
            "-8.5586, -7.5273, -5.168, 0.69922, 10.98, 25.574, 43.512" \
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
