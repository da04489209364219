/* ICGx1_ASAP7_75t_R at tt, written by olarcfinder characterize */
library (olarcfinder_ICGx1_tt) {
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
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26244;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (ENA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      max_transition : 320;
      capacitance : 0.421837;
      rise_capacitance : 0.421837;
      fall_capacitance : 0.420216;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        sdf_cond : "~SE";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.198, 38.01, 39.76, 44.667, 55.51, 73.167, 97.292", \
            "38.776, 39.557, 41.276, 46.214, 56.964, 74.713, 98.714", \
            "41.714, 42.432, 44.182, 49.089, 59.932, 77.588, 101.62", \
            "46.534, 47.315, 49.128, 53.971, 64.721, 82.346, 106.28", \
            "53.409, 54.221, 55.909, 60.815, 71.565, 89.034, 112.88", \
            "62.878, 63.659, 65.378, 70.221, 80.784, 98.159, 121.85", \
            "75.409, 76.221, 77.909, 82.815, 93.003, 110.1, 133.56" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.929, 32.753, 31.378, 29.94, 28.69, 28.679, 29.815", \
            "35.179, 34.003, 32.628, 31.19, 29.878, 29.878, 31.065", \
            "37.867, 36.742, 35.315, 33.878, 32.617, 32.617, 33.753", \
            "43.44, 42.315, 40.94, 39.503, 38.128, 38.128, 39.315", \
            "52.503, 51.367, 49.94, 48.429, 46.804, 46.69, 47.815", \
            "65.19, 64.003, 62.617, 60.878, 58.94, 58.503, 59.503", \
            "82.867, 81.679, 80.128, 78.19, 75.878, 74.878, 75.628" \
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
            "37.198, 38.01, 39.76, 44.667, 55.51, 73.167, 97.292", \
            "38.776, 39.557, 41.276, 46.214, 56.964, 74.713, 98.714", \
            "41.714, 42.432, 44.182, 49.089, 59.932, 77.588, 101.62", \
            "46.534, 47.315, 49.128, 53.971, 64.721, 82.346, 106.28", \
            "53.409, 54.221, 55.909, 60.815, 71.565, 89.034, 112.88", \
            "62.878, 63.659, 65.378, 70.221, 80.784, 98.159, 121.85", \
            "75.409, 76.221, 77.909, 82.815, 93.003, 110.1, 133.56" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.929, 32.753, 31.378, 29.94, 28.69, 28.679, 29.815", \
            "35.179, 34.003, 32.628, 31.19, 29.878, 29.878, 31.065", \
            "37.867, 36.742, 35.315, 33.878, 32.617, 32.617, 33.753", \
            "43.44, 42.315, 40.94, 39.503, 38.128, 38.128, 39.315", \
            "52.503, 51.367, 49.94, 48.429, 46.804, 46.69, 47.815", \
            "65.19, 64.003, 62.617, 60.878, 58.94, 58.503, 59.503", \
            "82.867, 81.679, 80.128, 78.19, 75.878, 74.878, 75.628" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        sdf_cond : "~SE";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-31.024, -31.899, -34.087, -39.387, -49.991, -65.387, -85.075", \
            "-32.587, -33.399, -35.649, -40.95, -51.491, -66.909, -86.554", \
            "-35.462, -36.337, -38.587, -43.837, -54.337, -69.762, -89.387", \
            "-40.337, -41.212, -43.399, -48.7, -59.137, -74.534, -94.075", \
            "-47.212, -48.087, -50.274, -55.524, -65.837, -81.149, -100.64", \
            "-56.587, -57.462, -59.649, -64.887, -75.012, -90.212, -109.52", \
            "-69.087, -69.962, -72.149, -77.212, -87.043, -102.05, -121.14" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-23.138, -22.732, -22.404, -21.779, -21.435, -21.092, -20.842", \
            "-24.357, -23.982, -23.685, -22.998, -22.701, -22.388, -22.076", \
            "-27.076, -26.67, -26.342, -25.717, -25.373, -25.029, -24.779", \
            "-32.638, -32.185, -31.888, -31.279, -30.904, -30.592, -30.373", \
            "-41.482, -41.076, -40.592, -39.873, -39.342, -39.092, -38.998", \
            "-53.81, -53.279, -52.67, -51.748, -50.904, -50.685, -50.654", \
            "-70.685, -70.123, -69.404, -68.217, -67.029, -66.592, -66.576" \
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
            "-31.024, -31.899, -34.087, -39.387, -49.991, -65.387, -85.075", \
            "-32.587, -33.399, -35.649, -40.95, -51.491, -66.909, -86.554", \
            "-35.462, -36.337, -38.587, -43.837, -54.337, -69.762, -89.387", \
            "-40.337, -41.212, -43.399, -48.7, -59.137, -74.534, -94.075", \
            "-47.212, -48.087, -50.274, -55.524, -65.837, -81.149, -100.64", \
            "-56.587, -57.462, -59.649, -64.887, -75.012, -90.212, -109.52", \
            "-69.087, -69.962, -72.149, -77.212, -87.043, -102.05, -121.14" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-23.138, -22.732, -22.404, -21.779, -21.435, -21.092, -20.842", \
            "-24.357, -23.982, -23.685, -22.998, -22.701, -22.388, -22.076", \
            "-27.076, -26.67, -26.342, -25.717, -25.373, -25.029, -24.779", \
            "-32.638, -32.185, -31.888, -31.279, -30.904, -30.592, -30.373", \
            "-41.482, -41.076, -40.592, -39.873, -39.342, -39.092, -38.998", \
            "-53.81, -53.279, -52.67, -51.748, -50.904, -50.685, -50.654", \
            "-70.685, -70.123, -69.404, -68.217, -67.029, -66.592, -66.576" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      max_transition : 320;
      capacitance : 0.412511;
      rise_capacitance : 0.412511;
      fall_capacitance : 0.411967;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!ENA";
        sdf_cond : "~ENA";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.717, 38.529, 40.279, 45.185, 56.029, 73.592, 97.623", \
            "39.264, 40.045, 41.857, 46.701, 57.514, 75.138, 99.201", \
            "42.326, 43.045, 44.857, 49.764, 60.514, 78.17, 102.2", \
            "47.498, 48.279, 49.998, 54.935, 65.685, 83.248, 107.25", \
            "54.935, 55.654, 57.467, 62.373, 73.029, 90.592, 114.44", \
            "65.185, 65.967, 67.779, 72.623, 83.185, 100.5, 124.25", \
            "79.123, 79.842, 81.592, 86.498, 96.779, 113.87, 137.44" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.396, 33.271, 31.845, 30.407, 29.157, 29.157, 30.334", \
            "35.595, 34.459, 33.084, 31.646, 30.345, 30.345, 31.532", \
            "37.896, 36.771, 35.344, 33.907, 32.646, 32.646, 33.834", \
            "42.396, 41.22, 39.845, 38.396, 37.032, 37.032, 38.22", \
            "49.521, 48.469, 47.157, 45.646, 44.084, 43.97, 45.146", \
            "60.459, 59.282, 57.896, 56.209, 54.334, 53.969, 55.032", \
            "75.97, 74.834, 73.344, 71.469, 69.22, 68.345, 69.157" \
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
            "37.717, 38.529, 40.279, 45.185, 56.029, 73.592, 97.623", \
            "39.264, 40.045, 41.857, 46.701, 57.514, 75.138, 99.201", \
            "42.326, 43.045, 44.857, 49.764, 60.514, 78.17, 102.2", \
            "47.498, 48.279, 49.998, 54.935, 65.685, 83.248, 107.25", \
            "54.935, 55.654, 57.467, 62.373, 73.029, 90.592, 114.44", \
            "65.185, 65.967, 67.779, 72.623, 83.185, 100.5, 124.25", \
            "79.123, 79.842, 81.592, 86.498, 96.779, 113.87, 137.44" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "34.396, 33.271, 31.845, 30.407, 29.157, 29.157, 30.334", \
            "35.595, 34.459, 33.084, 31.646, 30.345, 30.345, 31.532", \
            "37.896, 36.771, 35.344, 33.907, 32.646, 32.646, 33.834", \
            "42.396, 41.22, 39.845, 38.396, 37.032, 37.032, 38.22", \
            "49.521, 48.469, 47.157, 45.646, 44.084, 43.97, 45.146", \
            "60.459, 59.282, 57.896, 56.209, 54.334, 53.969, 55.032", \
            "75.97, 74.834, 73.344, 71.469, 69.22, 68.345, 69.157" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!ENA";
        sdf_cond : "~ENA";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-31.543, -32.355, -34.605, -39.876, -50.438, -65.822, -85.458", \
            "-33.106, -33.918, -36.168, -41.458, -51.958, -67.356, -87.001", \
            "-36.105, -36.981, -39.168, -44.469, -54.938, -70.376, -90.001", \
            "-41.293, -42.168, -44.356, -49.656, -60.043, -75.469, -95.02", \
            "-48.73, -49.543, -51.793, -57.031, -67.356, -82.668, -102.17", \
            "-58.981, -59.793, -62.043, -67.231, -77.376, -92.606, -111.94", \
            "-72.793, -73.668, -75.855, -80.938, -90.793, -105.81, -124.94" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-23.605, -23.199, -22.871, -22.246, -21.902, -21.559, -21.308", \
            "-24.808, -24.355, -24.058, -23.449, -23.074, -22.762, -22.543", \
            "-27.059, -26.652, -26.402, -25.683, -25.34, -25.09, -24.84", \
            "-31.558, -31.105, -30.809, -30.121, -29.746, -29.527, -29.309", \
            "-38.73, -38.324, -37.84, -37.121, -36.59, -36.34, -36.246", \
            "-49.137, -48.605, -48.152, -47.23, -46.465, -46.246, -46.121", \
            "-63.98, -63.496, -62.855, -61.746, -60.558, -60.215, -60.199" \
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
            "-31.543, -32.355, -34.605, -39.876, -50.438, -65.822, -85.458", \
            "-33.106, -33.918, -36.168, -41.458, -51.958, -67.356, -87.001", \
            "-36.105, -36.981, -39.168, -44.469, -54.938, -70.376, -90.001", \
            "-41.293, -42.168, -44.356, -49.656, -60.043, -75.469, -95.02", \
            "-48.73, -49.543, -51.793, -57.031, -67.356, -82.668, -102.17", \
            "-58.981, -59.793, -62.043, -67.231, -77.376, -92.606, -111.94", \
            "-72.793, -73.668, -75.855, -80.938, -90.793, -105.81, -124.94" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-23.605, -23.199, -22.871, -22.246, -21.902, -21.559, -21.308", \
            "-24.808, -24.355, -24.058, -23.449, -23.074, -22.762, -22.543", \
            "-27.059, -26.652, -26.402, -25.683, -25.34, -25.09, -24.84", \
            "-31.558, -31.105, -30.809, -30.121, -29.746, -29.527, -29.309", \
            "-38.73, -38.324, -37.84, -37.121, -36.59, -36.34, -36.246", \
            "-49.137, -48.605, -48.152, -47.23, -46.465, -46.246, -46.121", \
            "-63.98, -63.496, -62.855, -61.746, -60.558, -60.215, -60.199" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 320;
      capacitance : 2.10494;
      rise_capacitance : 2.10494;
      fall_capacitance : 1.88089;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!ENA * !SE";
        sdf_cond : "~ENA & ~SE";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.916, 20.478, 22.228, 26.478, 36.697, 51.197, 69.697" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!ENA * SE";
        sdf_cond : "~ENA & SE";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.543, 29.606, 34.043, 44.137, 58.918, 77.512, 99.575" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "ENA";
        sdf_cond : "ENA";
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.543, 29.668, 34.106, 44.293, 58.981, 77.575, 99.637" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.543, 29.668, 34.106, 44.293, 58.981, 77.575, 99.637" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_out_pin : true;
      state_function : "CLK * IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!ENA * SE";
        sdf_cond : "~ENA & SE";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.219, 16.347, 22.312, 34.036, 57.15, 104.01, 197.2", \
            "14.618, 17.77, 23.757, 35.503, 58.665, 105.5, 198.69", \
            "17.207, 20.396, 26.409, 38.188, 61.424, 108.22, 201.42", \
            "20.645, 23.944, 30.141, 41.953, 65.289, 112.03, 205.26", \
            "25.258, 28.547, 34.722, 46.792, 70.322, 117.03, 210.27", \
            "31.421, 34.779, 40.918, 52.863, 76.532, 123.49, 216.75", \
            "39.051, 42.739, 48.995, 60.919, 84.513, 131.45, 225.07" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.187, 16.238, 28.829, 54.187, 105.13, 207.11, 411.12", \
            "10.194, 16.3, 28.861, 54.196, 105.14, 207.11, 411.12", \
            "10.307, 16.471, 28.941, 54.242, 105.15, 207.12, 411.12", \
            "11.015, 17.059, 29.399, 54.557, 105.25, 207.13, 411.13", \
            "11.64, 17.444, 29.878, 54.989, 105.7, 207.43, 411.12", \
            "12.921, 18.347, 30.282, 55.288, 106.02, 207.79, 411.55", \
            "15.481, 20.535, 31.798, 55.996, 106.33, 208.15, 411.91" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.669, 15.318, 20.331, 30.16, 49.74, 89.003, 164.91", \
            "14.164, 16.817, 21.858, 31.704, 51.292, 90.556, 166.55", \
            "17.066, 19.752, 24.815, 34.694, 54.311, 93.569, 169.72", \
            "21.536, 24.355, 29.523, 39.432, 59.076, 98.336, 174.75", \
            "27.72, 30.649, 35.909, 45.988, 65.732, 104.98, 181.81", \
            "36.33, 39.507, 44.893, 54.965, 74.804, 114.24, 191.62", \
            "48.451, 52.046, 57.795, 67.99, 87.805, 127.23, 205.48" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.2242, 12.905, 22.649, 42.423, 82.203, 161.9, 321.36", \
            "8.1758, 12.914, 22.619, 42.398, 82.198, 161.91, 321.36", \
            "8.2037, 12.964, 22.7, 42.428, 82.195, 161.91, 321.36", \
            "8.9955, 13.531, 23.106, 42.653, 82.242, 161.9, 321.36", \
            "9.875, 14.471, 23.79, 43.167, 82.598, 162.09, 321.36", \
            "11.7, 15.883, 24.798, 43.785, 83.057, 162.43, 321.68", \
            "14.051, 18.197, 26.749, 45.079, 83.721, 162.86, 322.02" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "ENA";
        sdf_cond : "ENA";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.22, 16.348, 22.313, 34.037, 57.151, 104.01, 197.21", \
            "14.618, 17.77, 23.757, 35.503, 58.665, 105.5, 198.69", \
            "17.207, 20.396, 26.409, 38.188, 61.424, 108.22, 201.42", \
            "20.645, 23.944, 30.141, 41.953, 65.289, 112.03, 205.26", \
            "25.258, 28.547, 34.722, 46.792, 70.322, 117.03, 210.27", \
            "31.421, 34.779, 40.918, 52.863, 76.536, 123.49, 216.75", \
            "39.051, 42.739, 48.995, 60.919, 84.513, 131.45, 225.07" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.188, 16.238, 28.829, 54.188, 105.13, 207.11, 411.12", \
            "10.194, 16.3, 28.861, 54.196, 105.14, 207.11, 411.12", \
            "10.307, 16.471, 28.941, 54.242, 105.15, 207.12, 411.12", \
            "11.015, 17.059, 29.399, 54.557, 105.25, 207.13, 411.13", \
            "11.64, 17.444, 29.878, 54.989, 105.7, 207.43, 411.12", \
            "12.921, 18.347, 30.282, 55.288, 106.02, 207.79, 411.55", \
            "15.481, 20.534, 31.798, 55.996, 106.33, 208.15, 411.91" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.669, 15.318, 20.331, 30.16, 49.74, 89.003, 164.91", \
            "14.165, 16.817, 21.858, 31.704, 51.292, 90.556, 166.55", \
            "17.066, 19.752, 24.815, 34.694, 54.311, 93.569, 169.72", \
            "21.536, 24.355, 29.523, 39.432, 59.076, 98.336, 174.75", \
            "27.721, 30.649, 35.909, 45.988, 65.731, 104.98, 181.81", \
            "36.33, 39.507, 44.893, 54.965, 74.804, 114.24, 191.62", \
            "48.451, 52.046, 57.795, 67.99, 87.805, 127.23, 205.48" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.2245, 12.905, 22.649, 42.423, 82.203, 161.9, 321.36", \
            "8.1756, 12.913, 22.619, 42.398, 82.198, 161.91, 321.36", \
            "8.2037, 12.964, 22.7, 42.428, 82.195, 161.91, 321.36", \
            "8.9955, 13.531, 23.106, 42.653, 82.242, 161.9, 321.36", \
            "9.8749, 14.471, 23.79, 43.167, 82.598, 162.09, 321.36", \
            "11.7, 15.883, 24.798, 43.785, 83.057, 162.43, 321.68", \
            "14.051, 18.197, 26.749, 45.079, 83.721, 162.86, 322.02" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.22, 16.348, 22.313, 34.037, 57.151, 104.01, 197.21", \
            "14.618, 17.77, 23.757, 35.503, 58.665, 105.5, 198.69", \
            "17.207, 20.396, 26.409, 38.188, 61.424, 108.22, 201.42", \
            "20.645, 23.944, 30.141, 41.953, 65.289, 112.03, 205.26", \
            "25.258, 28.547, 34.722, 46.792, 70.322, 117.03, 210.27", \
            "31.421, 34.779, 40.918, 52.863, 76.536, 123.49, 216.75", \
            "39.051, 42.739, 48.995, 60.919, 84.513, 131.45, 225.07" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.188, 16.238, 28.829, 54.188, 105.13, 207.11, 411.12", \
            "10.194, 16.3, 28.861, 54.196, 105.14, 207.11, 411.12", \
            "10.307, 16.471, 28.941, 54.242, 105.15, 207.12, 411.12", \
            "11.015, 17.059, 29.399, 54.557, 105.25, 207.13, 411.13", \
            "11.64, 17.444, 29.878, 54.989, 105.7, 207.43, 411.12", \
            "12.921, 18.347, 30.282, 55.288, 106.02, 207.79, 411.55", \
            "15.481, 20.535, 31.798, 55.996, 106.33, 208.15, 411.91" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.669, 15.318, 20.331, 30.16, 49.74, 89.003, 164.91", \
            "14.165, 16.817, 21.858, 31.704, 51.292, 90.556, 166.55", \
            "17.066, 19.752, 24.815, 34.694, 54.311, 93.569, 169.72", \
            "21.536, 24.355, 29.523, 39.432, 59.076, 98.336, 174.75", \
            "27.721, 30.649, 35.909, 45.988, 65.732, 104.98, 181.81", \
            "36.33, 39.507, 44.893, 54.965, 74.804, 114.24, 191.62", \
            "48.451, 52.046, 57.795, 67.99, 87.805, 127.23, 205.48" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.2245, 12.905, 22.649, 42.423, 82.203, 161.9, 321.36", \
            "8.1756, 12.913, 22.619, 42.398, 82.198, 161.91, 321.36", \
            "8.2037, 12.964, 22.7, 42.428, 82.195, 161.91, 321.36", \
            "8.9955, 13.531, 23.106, 42.653, 82.242, 161.9, 321.36", \
            "9.8749, 14.471, 23.79, 43.167, 82.598, 162.09, 321.36", \
            "11.7, 15.883, 24.798, 43.785, 83.057, 162.43, 321.68", \
            "14.051, 18.197, 26.749, 45.079, 83.721, 162.86, 322.02" \
          );
        }
      }
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
  }
}
