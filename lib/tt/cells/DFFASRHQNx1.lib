/* DFFASRHQNx1_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_DFFASRHQNx1_tt) {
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
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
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
      capacitance : 0.459874;
      rise_capacitance : 0.459874;
      fall_capacitance : 0.456857;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D * RESETN * SETN";
        sdf_cond : "~D & RESETN & SETN";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.204, 37.016, 37.122, 40.55, 51.807, 71.435, 97.456" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.822, 29.822, 31.078, 38.556, 51.449, 69.214, 92.83" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D * RESETN * SETN";
        sdf_cond : "D & RESETN & SETN";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "49.604, 49.354, 49.979, 54.124, 63.98, 83.541, 111.91" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.237, 28.337, 30.021, 38.382, 52.107, 70.943, 96.215" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "49.604, 49.354, 49.979, 54.124, 63.98, 83.541, 111.91" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.822, 29.822, 31.078, 38.556, 52.107, 70.943, 96.215" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.541334;
      rise_capacitance : 0.541334;
      fall_capacitance : 0.54004;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "RESETN * SETN";
        sdf_cond : "RESETN & SETN";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.809, 15.117, 11.997, 7.4483, 1.8511, -4.6685, -12.615", \
            "18.085, 16.332, 13.181, 8.7577, 3.241, -3.3339, -11.293", \
            "20.184, 18.447, 15.29, 10.824, 5.2703, -1.284, -9.3086", \
            "24.083, 22.42, 19.171, 14.52, 8.7238, 2.0398, -6.0897", \
            "30.29, 28.584, 25.366, 20.282, 13.887, 6.7768, -1.4743", \
            "38.743, 37.052, 33.795, 28.403, 21.316, 13.497, 4.7183", \
            "50.837, 49.169, 45.877, 40.188, 32.479, 23.608, 13.765" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.188, 3.6345, 0.34903, -6.1218, -16.46, -30.381, -48.446", \
            "6.4163, 4.812, 1.502, -4.8768, -15.055, -28.922, -47.013", \
            "8.5645, 6.8807, 3.6384, -2.6354, -12.722, -26.607, -44.814", \
            "12.861, 11.15, 7.9112, 1.6513, -8.3963, -22.533, -41.277", \
            "20.404, 18.697, 15.38, 9.0834, -0.94925, -15.613, -35.473", \
            "31.418, 29.708, 26.318, 19.956, 9.7533, -5.078, -26.011", \
            "46.677, 44.953, 41.552, 35.116, 24.945, 10.005, -11.546" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.809, 15.117, 11.997, 7.4483, 1.8511, -4.6685, -12.615", \
            "18.085, 16.332, 13.181, 8.7577, 3.241, -3.3339, -11.293", \
            "20.184, 18.447, 15.29, 10.824, 5.2703, -1.284, -9.3086", \
            "24.083, 22.42, 19.171, 14.52, 8.7238, 2.0398, -6.0897", \
            "30.29, 28.584, 25.366, 20.282, 13.887, 6.7768, -1.4743", \
            "38.743, 37.052, 33.795, 28.403, 21.316, 13.497, 4.7183", \
            "50.837, 49.169, 45.877, 40.188, 32.479, 23.608, 13.765" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.188, 3.6345, 0.34903, -6.1218, -16.46, -30.381, -48.446", \
            "6.4163, 4.812, 1.502, -4.8768, -15.055, -28.922, -47.013", \
            "8.5645, 6.8807, 3.6384, -2.6354, -12.722, -26.607, -44.814", \
            "12.861, 11.15, 7.9112, 1.6513, -8.3963, -22.533, -41.277", \
            "20.404, 18.697, 15.38, 9.0834, -0.94925, -15.613, -35.473", \
            "31.418, 29.708, 26.318, 19.956, 9.7533, -5.078, -26.011", \
            "46.677, 44.953, 41.552, 35.116, 24.945, 10.005, -11.546" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "RESETN * SETN";
        sdf_cond : "RESETN & SETN";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.485, -5.4835, -3.685, -1.113, 2.4603, 7.4415, 13.964", \
            "-7.5498, -6.6997, -5.0032, -2.4404, 1.1594, 6.0944, 12.711", \
            "-9.7434, -8.7999, -7.0451, -4.43, -0.83576, 4.1167, 10.76", \
            "-13.291, -12.175, -10.374, -7.732, -4.0493, 0.93583, 7.6301", \
            "-18.62, -17.317, -15.244, -12.23, -8.375, -3.283, 3.292", \
            "-26.075, -24.648, -22.315, -18.845, -14.547, -9.1002, -2.2639", \
            "-36.237, -34.703, -32.197, -28.326, -23.643, -17.555, -10.159" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.866, 14.347, 17.408, 23.13, 31.705, 43.673, 59.61", \
            "11.224, 12.807, 15.676, 21.655, 30.226, 42.308, 58.341", \
            "9.1483, 10.664, 13.641, 19.474, 28.246, 40.436, 56.558", \
            "6.8386, 8.2437, 11.224, 17.205, 26.003, 38.217, 54.373", \
            "3.8381, 5.2689, 8.2214, 14.305, 23.492, 36.01, 52.231", \
            "-0.26766, 1.0061, 3.8014, 10.026, 20.104, 33.347, 50.275", \
            "-6.1008, -4.892, -2.5289, 3.4777, 14.191, 28.902, 47.251" \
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
            "-6.485, -5.4835, -3.685, -1.113, 2.4603, 7.4415, 13.964", \
            "-7.5498, -6.6997, -5.0032, -2.4404, 1.1594, 6.0944, 12.711", \
            "-9.7434, -8.7999, -7.0451, -4.43, -0.83576, 4.1167, 10.76", \
            "-13.291, -12.175, -10.374, -7.732, -4.0493, 0.93583, 7.6301", \
            "-18.62, -17.317, -15.244, -12.23, -8.375, -3.283, 3.292", \
            "-26.075, -24.648, -22.315, -18.845, -14.547, -9.1002, -2.2639", \
            "-36.237, -34.703, -32.197, -28.326, -23.643, -17.555, -10.159" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.866, 14.347, 17.408, 23.13, 31.705, 43.673, 59.61", \
            "11.224, 12.807, 15.676, 21.655, 30.226, 42.308, 58.341", \
            "9.1483, 10.664, 13.641, 19.474, 28.246, 40.436, 56.558", \
            "6.8386, 8.2437, 11.224, 17.205, 26.003, 38.217, 54.373", \
            "3.8381, 5.2689, 8.2214, 14.305, 23.492, 36.01, 52.231", \
            "-0.26766, 1.0061, 3.8014, 10.026, 20.104, 33.347, 50.275", \
            "-6.1008, -4.892, -2.5289, 3.4777, 14.191, 28.902, 47.251" \
          );
        }
      }
    }
    pin (RESETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.743861;
      rise_capacitance : 0.736074;
      fall_capacitance : 0.743861;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "D * SETN";
        sdf_cond : "D & SETN";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-14.889, -16.517, -19.771, -25.79, -34.912, -47.772, -65.505", \
            "-15.582, -17.221, -20.441, -26.409, -35.624, -48.425, -66.197", \
            "-16.409, -18.05, -21.289, -27.263, -36.493, -49.401, -67.223", \
            "-16.706, -18.355, -21.654, -27.663, -36.886, -50.004, -68.073", \
            "-15.967, -17.668, -20.909, -27.024, -36.347, -49.657, -67.888", \
            "-14.626, -16.395, -19.666, -25.646, -34.99, -48.304, -66.749", \
            "-15.349, -17.073, -20.218, -25.849, -34.786, -47.807, -65.926" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-14.889, -16.517, -19.771, -25.79, -34.912, -47.772, -65.505", \
            "-15.582, -17.221, -20.441, -26.409, -35.624, -48.425, -66.197", \
            "-16.409, -18.05, -21.289, -27.263, -36.493, -49.401, -67.223", \
            "-16.706, -18.355, -21.654, -27.663, -36.886, -50.004, -68.073", \
            "-15.967, -17.668, -20.909, -27.024, -36.347, -49.657, -67.888", \
            "-14.626, -16.395, -19.666, -25.646, -34.99, -48.304, -66.749", \
            "-15.349, -17.073, -20.218, -25.849, -34.786, -47.807, -65.926" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        when : "D * SETN";
        sdf_cond : "D & SETN";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.804, 22.442, 25.488, 31.324, 40.627, 53.782, 71.791", \
            "22.002, 23.524, 26.625, 32.497, 41.71, 54.906, 72.906", \
            "23.885, 25.419, 28.496, 34.379, 43.496, 56.552, 74.432", \
            "26.999, 28.539, 31.584, 37.382, 46.357, 59.146, 76.765", \
            "31.624, 33.164, 36.22, 41.875, 50.596, 63.018, 80.208", \
            "39.475, 41.06, 44.105, 49.465, 57.526, 69.105, 85.395", \
            "56.167, 57.703, 60.688, 65.576, 72.4, 82.084, 96.069" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.804, 22.442, 25.488, 31.324, 40.627, 53.782, 71.791", \
            "22.002, 23.524, 26.625, 32.497, 41.71, 54.906, 72.906", \
            "23.885, 25.419, 28.496, 34.379, 43.496, 56.552, 74.432", \
            "26.999, 28.539, 31.584, 37.382, 46.357, 59.146, 76.765", \
            "31.624, 33.164, 36.22, 41.875, 50.596, 63.018, 80.208", \
            "39.475, 41.06, 44.105, 49.465, 57.526, 69.105, 85.395", \
            "56.167, 57.703, 60.688, 65.576, 72.4, 82.084, 96.069" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "!CLK * !D * SETN";
        sdf_cond : "~CLK & ~D & SETN";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.869, 25.89, 29.316, 38.83, 53.947, 76.29, 109.2" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "!CLK * D * SETN";
        sdf_cond : "~CLK & D & SETN";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.77, 25.805, 29.261, 38.82, 53.958, 76.34, 109.23" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        when : "CLK * SETN";
        sdf_cond : "CLK & SETN";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.977, 26.257, 30.509, 38.913, 51.531, 68.077, 86.364" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.869, 26.257, 30.509, 38.913, 53.958, 76.34, 109.23" \
          );
        }
      }
    }
    pin (SETN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 1.07288;
      rise_capacitance : 1.07084;
      fall_capacitance : 1.07288;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "!D * RESETN";
        sdf_cond : "~D & RESETN";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.5459, -11.213, -14.722, -21.244, -31.684, -46.325, -66", \
            "-8.7323, -10.488, -13.879, -20.42, -30.758, -45.295, -64.988", \
            "-7.3162, -9.0382, -12.341, -18.829, -29.041, -43.538, -63.153", \
            "-3.7761, -5.5009, -8.8839, -15.268, -25.401, -39.6, -59.233", \
            "4.2563, 2.507, -0.93577, -7.3684, -17.501, -31.842, -51.645", \
            "18.169, 16.378, 12.837, 6.2079, -4.0591, -18.469, -38.241", \
            "42.763, 40.729, 36.725, 29.381, 18.222, 3.1509, -16.961" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-9.5459, -11.213, -14.722, -21.244, -31.684, -46.325, -66", \
            "-8.7323, -10.488, -13.879, -20.42, -30.758, -45.295, -64.988", \
            "-7.3162, -9.0382, -12.341, -18.829, -29.041, -43.538, -63.153", \
            "-3.7761, -5.5009, -8.8839, -15.268, -25.401, -39.6, -59.233", \
            "4.2563, 2.507, -0.93577, -7.3684, -17.501, -31.842, -51.645", \
            "18.169, 16.378, 12.837, 6.2079, -4.0591, -18.469, -38.241", \
            "42.763, 40.729, 36.725, 29.381, 18.222, 3.1509, -16.961" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        when : "!D * RESETN";
        sdf_cond : "~D & RESETN";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.119, 29.681, 32.744, 38.306, 47.119, 59.494, 76.602", \
            "26.494, 27.994, 30.994, 36.619, 45.431, 57.806, 75.04", \
            "23.744, 25.244, 28.244, 33.931, 42.744, 55.244, 72.54", \
            "20.431, 21.994, 24.994, 30.619, 39.494, 51.994, 69.181", \
            "15.994, 17.494, 20.494, 26.119, 34.869, 47.369, 64.556", \
            "8.8689, 10.431, 13.369, 18.869, 27.431, 39.681, 56.744", \
            "-3.0686, -1.5061, 1.4314, 6.8689, 15.119, 26.931, 43.431" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.119, 29.681, 32.744, 38.306, 47.119, 59.494, 76.602", \
            "26.494, 27.994, 30.994, 36.619, 45.431, 57.806, 75.04", \
            "23.744, 25.244, 28.244, 33.931, 42.744, 55.244, 72.54", \
            "20.431, 21.994, 24.994, 30.619, 39.494, 51.994, 69.181", \
            "15.994, 17.494, 20.494, 26.119, 34.869, 47.369, 64.556", \
            "8.8689, 10.431, 13.369, 18.869, 27.431, 39.681, 56.744", \
            "-3.0686, -1.5061, 1.4314, 6.8689, 15.119, 26.931, 43.431" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "!CLK * !D * RESETN";
        sdf_cond : "~CLK & ~D & RESETN";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.168, 32.855, 37.911, 48.022, 63.865, 85.355, 112.64" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "!CLK * D * RESETN";
        sdf_cond : "~CLK & D & RESETN";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.088, 32.65, 37.875, 48.086, 64.341, 86.196, 113.84" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        when : "CLK * RESETN";
        sdf_cond : "CLK & RESETN";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "40.068, 41.881, 46.309, 55.915, 74.44, 101.81, 139.42" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "40.068, 41.881, 46.309, 55.915, 74.44, 101.81, 139.42" \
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
            "54.185, 59.632, 68.538, 83.079, 108, 155.21, 248.73", \
            "55.712, 61.16, 70.065, 84.605, 109.53, 156.74, 250.26", \
            "58.761, 64.211, 73.115, 87.655, 112.58, 159.79, 253.31", \
            "64.557, 70.006, 78.911, 93.451, 118.37, 165.59, 259.1", \
            "73.785, 79.236, 88.141, 102.68, 127.6, 174.81, 268.33", \
            "86.876, 92.327, 101.23, 115.77, 140.69, 187.9, 281.41", \
            "105, 110.45, 119.35, 133.9, 158.82, 206.03, 299.54" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.763, 27.291, 40.43, 64.79, 113.37, 212.58, 414.94", \
            "19.841, 27.307, 40.448, 64.782, 113.37, 212.58, 414.94", \
            "19.834, 27.32, 40.465, 64.781, 113.38, 212.59, 414.94", \
            "19.853, 27.317, 40.454, 64.777, 113.37, 212.59, 414.94", \
            "19.866, 27.332, 40.464, 64.775, 113.37, 212.59, 414.94", \
            "19.739, 27.289, 40.413, 64.782, 113.37, 212.58, 414.94", \
            "19.73, 27.277, 40.42, 64.791, 113.38, 212.59, 414.93" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "55.834, 62.098, 71.788, 85.909, 108.53, 149.22, 228.09", \
            "57.38, 63.638, 73.335, 87.453, 110.07, 150.76, 229.63", \
            "60.404, 66.668, 76.362, 90.487, 113.11, 153.8, 232.67", \
            "66.195, 72.461, 82.165, 96.29, 118.92, 159.61, 238.49", \
            "75.537, 81.802, 91.5, 105.63, 128.26, 168.97, 247.86", \
            "88.997, 95.247, 104.94, 119.07, 141.71, 182.42, 261.33", \
            "107.93, 114.14, 123.79, 137.9, 160.54, 201.26, 280.19" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "22.392, 29.224, 39.956, 58.852, 95.417, 170.68, 326.42", \
            "22.443, 29.211, 39.982, 58.854, 95.425, 170.68, 326.42", \
            "22.492, 29.272, 39.969, 58.853, 95.418, 170.69, 326.42", \
            "22.509, 29.283, 40.037, 58.89, 95.448, 170.69, 326.42", \
            "22.534, 29.323, 40.048, 58.889, 95.45, 170.7, 326.42", \
            "22.429, 29.277, 40.068, 58.927, 95.469, 170.7, 326.42", \
            "22.46, 29.252, 39.976, 58.85, 95.414, 170.7, 326.43" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        sdf_cond : "~CLK & ~D & ~RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "31.952, 35.747, 41.987, 52.792, 72.912, 112.35, 190.89", \
            "33.483, 37.279, 43.516, 54.321, 74.441, 113.88, 192.42", \
            "36.067, 39.865, 46.103, 56.908, 77.029, 116.47, 195.01", \
            "40.741, 44.535, 50.772, 61.582, 81.709, 121.16, 199.71", \
            "49.331, 53.195, 59.49, 70.342, 90.492, 129.95, 208.52", \
            "62.092, 66.264, 72.919, 84.097, 104.48, 143.99, 222.58", \
            "79.859, 84.554, 91.783, 103.47, 124.12, 163.79, 242.51" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.213, 18.122, 27.537, 46.448, 85.043, 163.64, 322.36", \
            "13.27, 18.124, 27.534, 46.449, 85.042, 163.65, 322.36", \
            "13.242, 18.089, 27.506, 46.437, 85.043, 163.65, 322.36", \
            "13.232, 18.076, 27.507, 46.432, 85.043, 163.65, 322.36", \
            "13.945, 18.673, 27.959, 46.667, 85.16, 163.7, 322.37", \
            "15.597, 20.447, 29.611, 48.081, 86.126, 164.22, 322.56", \
            "18.727, 23.507, 32.511, 50.489, 87.835, 165.26, 323.1" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * !D * RESETN";
        sdf_cond : "~CLK & ~D & RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.806, 37.344, 44.583, 55.89, 76.075, 115.47, 193.97", \
            "34.33, 38.871, 46.106, 57.416, 77.602, 117, 195.5", \
            "36.92, 41.461, 48.692, 60.005, 80.193, 119.59, 198.09", \
            "41.62, 46.149, 53.375, 64.691, 84.885, 124.29, 202.8", \
            "50.414, 55.005, 62.223, 73.522, 93.719, 133.13, 211.66", \
            "63.668, 68.693, 76.23, 87.677, 107.96, 147.38, 225.92", \
            "82.385, 88.087, 95.993, 107.57, 127.91, 167.41, 246.02" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.041, 20.652, 30.119, 48.48, 86.032, 163.69, 322.06", \
            "15.123, 20.604, 30.069, 48.49, 86.034, 163.68, 322.06", \
            "15.12, 20.6, 30.121, 48.509, 86.05, 163.68, 322.06", \
            "15.09, 20.616, 30.142, 48.512, 86.049, 163.67, 322.06", \
            "15.876, 21.166, 30.423, 48.599, 86.033, 163.66, 322.06", \
            "18.078, 23.264, 32.169, 49.786, 86.587, 163.89, 322.11", \
            "21.925, 26.723, 34.913, 51.527, 87.441, 164.34, 322.36" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        sdf_cond : "~CLK & D & ~RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.224, 36.026, 42.281, 53.117, 73.271, 112.72, 191.27", \
            "33.758, 37.566, 43.821, 54.656, 74.81, 114.27, 192.81", \
            "36.379, 40.186, 46.443, 57.277, 77.433, 116.89, 195.44", \
            "41.119, 44.921, 51.176, 62.015, 82.179, 121.65, 200.21", \
            "49.822, 53.68, 59.988, 70.866, 91.052, 130.54, 209.11", \
            "62.779, 66.944, 73.594, 84.794, 105.21, 144.74, 223.35", \
            "80.832, 85.501, 92.725, 104.43, 125.11, 164.82, 243.56" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.277, 18.157, 27.595, 46.534, 85.14, 163.75, 322.43", \
            "13.264, 18.12, 27.564, 46.519, 85.141, 163.75, 322.43", \
            "13.234, 18.042, 27.543, 46.505, 85.134, 163.75, 322.43", \
            "13.237, 18.038, 27.545, 46.514, 85.142, 163.74, 322.43", \
            "13.853, 18.587, 27.914, 46.724, 85.244, 163.78, 322.44", \
            "15.603, 20.341, 29.555, 48.12, 86.188, 164.3, 322.63", \
            "18.529, 23.415, 32.455, 50.476, 87.907, 165.35, 323.18" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK * D * RESETN";
        sdf_cond : "~CLK & D & RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.246, 37.78, 44.992, 56.285, 76.466, 115.86, 194.36", \
            "34.785, 39.32, 46.529, 57.824, 78.005, 117.4, 195.9", \
            "37.422, 41.945, 49.157, 60.45, 80.633, 120.03, 198.53", \
            "42.192, 46.701, 53.909, 65.199, 85.387, 124.79, 203.31", \
            "51.068, 55.628, 62.82, 74.094, 94.286, 133.7, 212.23", \
            "64.498, 69.48, 76.969, 88.378, 108.65, 148.07, 226.62", \
            "83.493, 89.13, 96.947, 108.48, 128.82, 168.31, 246.93" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.104, 20.56, 30.015, 48.438, 85.999, 163.67, 322.06", \
            "15.085, 20.559, 30.074, 48.459, 86.014, 163.66, 322.06", \
            "15.088, 20.587, 30.101, 48.463, 86.017, 163.67, 322.06", \
            "15.077, 20.613, 30.099, 48.448, 86.003, 163.67, 322.06", \
            "15.686, 21.073, 30.364, 48.516, 85.985, 163.66, 322.06", \
            "17.818, 23.082, 32.004, 49.614, 86.511, 163.87, 322.11", \
            "21.598, 26.492, 34.659, 51.294, 87.324, 164.31, 322.35" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        sdf_cond : "CLK & ~RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "35.477, 39.754, 46.608, 58.08, 78.699, 118.3, 196.85", \
            "37.041, 41.316, 48.166, 59.641, 80.26, 119.86, 198.42", \
            "40.06, 44.33, 51.186, 62.666, 83.289, 122.89, 201.46", \
            "45.915, 50.177, 57.029, 68.519, 89.156, 128.77, 207.34", \
            "56.361, 60.656, 67.538, 79.056, 99.725, 139.37, 217.96", \
            "71.835, 76.373, 83.552, 95.378, 116.27, 155.97, 234.59", \
            "93.407, 98.344, 106, 118.31, 139.59, 179.59, 258.36" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.521, 20.572, 30.204, 49.169, 87.4, 165.36, 323.45", \
            "15.494, 20.551, 30.26, 49.171, 87.392, 165.36, 323.45", \
            "15.42, 20.628, 30.279, 49.178, 87.4, 165.36, 323.45", \
            "15.531, 20.627, 30.319, 49.198, 87.401, 165.37, 323.45", \
            "16.034, 20.945, 30.548, 49.368, 87.493, 165.4, 323.47", \
            "17.532, 22.487, 32.022, 50.627, 88.372, 165.89, 323.61", \
            "20.24, 25.244, 34.561, 52.867, 90.188, 167.14, 324.33" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK * RESETN";
        sdf_cond : "CLK & RESETN";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.87, 43.207, 51.911, 64.849, 86.196, 126.02, 204.63", \
            "39.427, 44.756, 53.452, 66.386, 87.734, 127.56, 206.17", \
            "42.437, 47.766, 56.449, 69.39, 90.74, 130.56, 209.18", \
            "48.285, 53.597, 62.279, 75.221, 96.581, 136.41, 215.04", \
            "58.924, 64.245, 72.922, 85.851, 107.21, 147.06, 225.7", \
            "75.057, 80.612, 89.376, 102.37, 123.73, 163.56, 242.22", \
            "97.759, 103.92, 113.42, 126.91, 148.55, 188.52, 267.21" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.291, 24.848, 35.303, 54.025, 90.855, 166.91, 323.83", \
            "18.327, 24.812, 35.27, 54.021, 90.848, 166.91, 323.83", \
            "18.26, 24.82, 35.259, 53.997, 90.834, 166.91, 323.83", \
            "18.38, 24.849, 35.301, 54.03, 90.844, 166.9, 323.83", \
            "18.78, 25.172, 35.516, 54.092, 90.824, 166.88, 323.82", \
            "20.643, 26.726, 36.664, 54.743, 91.085, 166.95, 323.8", \
            "24.25, 30.399, 39.983, 57.382, 92.836, 167.82, 324.15" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.87, 43.207, 51.911, 64.849, 86.196, 126.02, 204.63", \
            "39.427, 44.756, 53.452, 66.386, 87.734, 127.56, 206.17", \
            "42.437, 47.766, 56.449, 69.39, 90.74, 130.56, 209.18", \
            "48.285, 53.597, 62.279, 75.221, 96.581, 136.41, 215.04", \
            "58.924, 64.245, 72.922, 85.851, 107.21, 147.06, 225.7", \
            "75.057, 80.612, 89.376, 102.37, 123.73, 163.56, 242.22", \
            "97.759, 103.92, 113.42, 126.91, 148.55, 188.52, 267.21" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.291, 24.848, 35.303, 54.025, 90.855, 166.91, 323.83", \
            "18.327, 24.812, 35.27, 54.021, 90.848, 166.91, 323.83", \
            "18.26, 24.82, 35.259, 53.997, 90.834, 166.91, 323.83", \
            "18.38, 24.849, 35.301, 54.03, 90.844, 166.9, 323.83", \
            "18.78, 25.172, 35.516, 54.092, 90.824, 166.88, 323.82", \
            "20.643, 26.726, 36.664, 54.743, 91.085, 166.95, 323.8", \
            "24.25, 30.399, 39.983, 57.382, 92.836, 167.82, 324.15" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * !D * !RESETN";
        sdf_cond : "~CLK & ~D & ~RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "35.719, 40.196, 47.598, 60.47, 84.458, 131.44, 224.96", \
            "36.747, 41.223, 48.626, 61.498, 85.487, 132.47, 225.99", \
            "38.32, 42.794, 50.193, 63.064, 87.055, 134.03, 227.56", \
            "41.385, 45.854, 53.25, 66.12, 90.117, 137.1, 230.63", \
            "47.214, 51.772, 59.248, 72.187, 96.222, 143.23, 236.77", \
            "56.963, 61.701, 69.381, 82.523, 106.77, 153.87, 247.45", \
            "72.051, 77.169, 85.219, 98.653, 123.01, 170.24, 263.99" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.555, 22.868, 34.997, 59.354, 109.08, 210.13, 413.94", \
            "16.572, 22.861, 34.994, 59.354, 109.08, 210.13, 413.94", \
            "16.659, 22.892, 35.005, 59.374, 109.08, 210.14, 413.94", \
            "16.615, 22.872, 35.008, 59.365, 109.08, 210.13, 413.94", \
            "17.236, 23.458, 35.461, 59.713, 109.28, 210.23, 413.98", \
            "18.418, 24.631, 36.554, 60.683, 110.03, 210.72, 414.24", \
            "20.801, 26.984, 38.671, 62.276, 111.13, 211.44, 414.69" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "!CLK * D * !RESETN";
        sdf_cond : "~CLK & D & ~RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "35.744, 40.219, 47.619, 60.489, 84.476, 131.45, 224.98", \
            "36.776, 41.251, 48.652, 61.521, 85.509, 132.49, 226.01", \
            "38.388, 42.86, 50.258, 63.127, 87.117, 134.09, 227.62", \
            "41.552, 46.019, 53.411, 66.282, 90.278, 137.26, 230.79", \
            "47.549, 52.102, 59.574, 72.506, 96.54, 143.54, 237.08", \
            "57.498, 62.229, 69.903, 83.036, 107.28, 154.38, 247.96", \
            "72.836, 77.929, 85.969, 99.392, 123.75, 170.97, 264.72" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.523, 22.842, 34.981, 59.346, 109.08, 210.13, 413.94", \
            "16.532, 22.836, 34.979, 59.346, 109.08, 210.13, 413.94", \
            "16.626, 22.864, 34.988, 59.364, 109.08, 210.13, 413.94", \
            "16.54, 22.86, 35, 59.358, 109.08, 210.13, 413.94", \
            "17.152, 23.383, 35.459, 59.7, 109.27, 210.23, 413.97", \
            "18.337, 24.524, 36.55, 60.655, 110, 210.71, 414.23", \
            "20.731, 26.881, 38.608, 62.185, 111.1, 211.42, 414.68" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        when : "CLK * !RESETN";
        sdf_cond : "CLK & ~RESETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "42.465, 47.361, 55.331, 68.833, 93.274, 140.38, 233.88", \
            "43.537, 48.433, 56.401, 69.902, 94.341, 141.44, 234.94", \
            "45.422, 50.318, 58.283, 71.782, 96.223, 143.32, 236.82", \
            "49.294, 54.189, 62.148, 75.648, 100.09, 147.2, 240.7", \
            "56.716, 61.646, 69.632, 83.148, 107.61, 154.73, 248.23", \
            "68.484, 73.62, 81.864, 95.679, 120.39, 167.56, 261.08", \
            "86.287, 91.754, 100.37, 114.51, 139.48, 186.99, 280.68" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.545, 25.106, 37.456, 61.819, 111.1, 211.49, 414.69", \
            "18.55, 25.1, 37.455, 61.813, 111.09, 211.48, 414.67", \
            "18.573, 25.08, 37.459, 61.799, 111.08, 211.48, 414.66", \
            "18.53, 25.125, 37.522, 61.814, 111.09, 211.48, 414.65", \
            "18.963, 25.428, 37.763, 61.959, 111.17, 211.51, 414.66", \
            "20.054, 26.608, 38.988, 63.119, 112.02, 212, 414.81", \
            "22.018, 28.695, 40.909, 64.787, 113.46, 213.03, 415.5" \
          );
        }
      }
      timing () {
        related_pin : "SETN";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "42.465, 47.361, 55.331, 68.833, 93.274, 140.38, 233.88", \
            "43.537, 48.433, 56.401, 69.902, 94.341, 141.44, 234.94", \
            "45.422, 50.318, 58.283, 71.782, 96.223, 143.32, 236.82", \
            "49.294, 54.189, 62.148, 75.648, 100.09, 147.2, 240.7", \
            "56.716, 61.646, 69.632, 83.148, 107.61, 154.73, 248.23", \
            "68.484, 73.62, 81.864, 95.679, 120.39, 167.56, 261.08", \
            "86.287, 91.754, 100.37, 114.51, 139.48, 186.99, 280.68" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.545, 25.106, 37.456, 61.819, 111.1, 211.49, 414.69", \
            "18.55, 25.1, 37.455, 61.813, 111.09, 211.48, 414.67", \
            "18.573, 25.08, 37.459, 61.799, 111.08, 211.48, 414.66", \
            "18.53, 25.125, 37.522, 61.814, 111.09, 211.48, 414.65", \
            "18.963, 25.428, 37.763, 61.959, 111.17, 211.51, 414.66", \
            "20.054, 26.608, 38.988, 63.119, 112.02, 212, 414.81", \
            "22.018, 28.695, 40.909, 64.787, 113.46, 213.03, 415.5" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * !D * SETN";
        sdf_cond : "~CLK & ~D & SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.56, 54.037, 61.444, 74.321, 98.31, 145.28, 238.8", \
            "51.121, 55.597, 63, 75.882, 99.87, 146.84, 240.36", \
            "54.246, 58.72, 66.126, 79.005, 102.99, 149.97, 243.48", \
            "60.192, 64.665, 72.065, 84.95, 108.94, 155.91, 249.43", \
            "69.736, 74.209, 81.612, 94.492, 118.49, 165.46, 258.98", \
            "83.837, 88.299, 95.678, 108.52, 132.51, 179.49, 273.01", \
            "104.57, 109.06, 116.46, 129.33, 153.29, 200.18, 293.67" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.555, 22.828, 34.971, 59.338, 109.07, 210.13, 413.93", \
            "16.547, 22.847, 34.981, 59.336, 109.07, 210.13, 413.94", \
            "16.63, 22.867, 34.978, 59.356, 109.07, 210.13, 413.94", \
            "16.576, 22.843, 34.972, 59.343, 109.07, 210.13, 413.94", \
            "16.641, 22.878, 34.987, 59.36, 109.07, 210.13, 413.94", \
            "16.661, 22.823, 34.946, 59.306, 109.02, 210.11, 413.93", \
            "16.773, 23.049, 35.1, 59.357, 108.95, 209.97, 413.78" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK * D * SETN";
        sdf_cond : "~CLK & D & SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.476, 53.952, 61.36, 74.236, 98.226, 145.2, 238.72", \
            "51.034, 55.51, 62.913, 75.795, 99.784, 146.76, 240.27", \
            "54.164, 58.639, 66.044, 78.923, 102.91, 149.89, 243.4", \
            "60.13, 64.602, 72.001, 84.887, 108.88, 155.85, 249.37", \
            "69.703, 74.175, 81.577, 94.458, 118.45, 165.43, 258.95", \
            "83.832, 88.294, 95.672, 108.52, 132.51, 179.49, 273.01", \
            "104.58, 109.07, 116.47, 129.34, 153.3, 200.19, 293.69" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.572, 22.817, 34.965, 59.337, 109.07, 210.13, 413.94", \
            "16.543, 22.847, 34.981, 59.338, 109.07, 210.13, 413.94", \
            "16.628, 22.867, 34.974, 59.356, 109.07, 210.14, 413.94", \
            "16.563, 22.835, 34.975, 59.34, 109.07, 210.14, 413.94", \
            "16.64, 22.878, 34.986, 59.361, 109.08, 210.14, 413.94", \
            "16.661, 22.822, 34.946, 59.306, 109.02, 210.11, 413.94", \
            "16.774, 23.049, 35.1, 59.357, 108.95, 209.97, 413.78" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "CLK * SETN";
        sdf_cond : "CLK & SETN";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "64.112, 69.012, 76.991, 90.512, 114.97, 162.05, 255.54", \
            "65.663, 70.563, 78.543, 92.066, 116.52, 163.61, 257.09", \
            "68.284, 73.185, 81.164, 94.688, 119.14, 166.23, 259.72", \
            "72.83, 77.731, 85.709, 99.232, 123.68, 170.78, 264.26", \
            "80.486, 85.39, 93.364, 106.88, 131.34, 178.44, 271.92", \
            "91.489, 96.358, 104.28, 117.78, 142.22, 189.32, 282.81", \
            "105.74, 110.64, 118.61, 132.09, 156.47, 203.39, 296.84" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.601, 25.099, 37.474, 61.802, 111.08, 211.47, 414.65", \
            "18.566, 25.141, 37.468, 61.816, 111.08, 211.47, 414.65", \
            "18.5, 25.139, 37.496, 61.815, 111.08, 211.47, 414.65", \
            "18.507, 25.136, 37.5, 61.815, 111.08, 211.47, 414.65", \
            "18.579, 25.137, 37.516, 61.789, 111.08, 211.48, 414.65", \
            "18.462, 25.042, 37.379, 61.732, 111.02, 211.45, 414.65", \
            "18.726, 25.322, 37.577, 61.764, 110.82, 211.15, 414.38" \
          );
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "64.112, 69.012, 76.991, 90.512, 114.97, 162.05, 255.54", \
            "65.663, 70.563, 78.543, 92.066, 116.52, 163.61, 257.09", \
            "68.284, 73.185, 81.164, 94.688, 119.14, 166.23, 259.72", \
            "72.83, 77.731, 85.709, 99.232, 123.68, 170.78, 264.26", \
            "80.486, 85.39, 93.364, 106.88, 131.34, 178.44, 271.92", \
            "91.489, 96.358, 104.28, 117.78, 142.22, 189.32, 282.81", \
            "105.74, 110.64, 118.61, 132.09, 156.47, 203.39, 296.84" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.601, 25.099, 37.474, 61.802, 111.08, 211.47, 414.65", \
            "18.566, 25.141, 37.468, 61.816, 111.08, 211.47, 414.65", \
            "18.5, 25.139, 37.496, 61.815, 111.08, 211.47, 414.65", \
            "18.507, 25.136, 37.5, 61.815, 111.08, 211.47, 414.65", \
            "18.579, 25.137, 37.516, 61.789, 111.08, 211.48, 414.65", \
            "18.462, 25.042, 37.379, 61.732, 111.02, 211.45, 414.65", \
            "18.726, 25.322, 37.577, 61.764, 110.82, 211.15, 414.38" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      clear : "!SETN";
      preset : "!RESETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
  }
}
