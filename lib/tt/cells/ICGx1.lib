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
  lu_table_template (constraint_template_10x10) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_template_10x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_template_10x9) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (mpw_constraint_template_10x10) {
    variable_1 : constrained_pin_transition;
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
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "37.198, 38.019, 39.76, 44.673, 55.477, 63.629, 73.146, 84.367, 90.58, 97.214", \
            "38.766, 39.62, 41.299, 46.199, 56.999, 65.104, 74.673, 85.902, 92.093, 98.769", \
            "41.664, 42.508, 44.187, 49.091, 59.986, 67.984, 77.617, 88.734, 94.879, 101.57", \
            "46.606, 47.362, 49.09, 54.037, 64.791, 72.779, 82.387, 93.443, 99.592, 106.29", \
            "49.726, 50.484, 52.249, 57.116, 67.844, 75.86, 85.422, 96.526, 102.71, 109.35", \
            "53.416, 54.277, 55.925, 60.844, 71.513, 79.48, 88.997, 100.11, 106.24, 112.9", \
            "57.699, 58.458, 60.285, 65.236, 75.782, 83.766, 93.305, 104.34, 110.45, 117.11", \
            "62.895, 63.604, 65.339, 70.23, 80.762, 88.642, 98.125, 109.18, 115.22, 121.82", \
            "68.72, 69.473, 71.247, 76.096, 86.515, 94.298, 103.71, 114.75, 120.81, 127.33", \
            "75.411, 76.179, 77.939, 82.751, 93.017, 100.69, 110.06, 121.06, 127.11, 133.61" \
          );
        }
        fall_constraint (constraint_template_10x9) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "33.878, 32.753, 31.378, 29.94, 28.69, 28.503, 28.628, 29.065, 29.815", \
            "35.128, 34.003, 32.628, 31.19, 29.878, 29.753, 29.878, 30.315, 31.065", \
            "37.815, 36.69, 35.315, 33.878, 32.565, 32.44, 32.565, 33.003, 33.753", \
            "43.44, 42.315, 40.94, 39.503, 38.128, 37.94, 38.128, 38.565, 39.315", \
            "47.628, 46.44, 45.065, 43.565, 42.065, 41.94, 42.065, 42.503, 43.19", \
            "52.503, 51.315, 49.94, 48.378, 46.753, 46.565, 46.69, 47.065, 47.815", \
            "58.315, 57.19, 55.753, 54.128, 52.315, 52.065, 52.128, 52.503, 53.19", \
            "65.19, 64.003, 62.565, 60.878, 58.94, 58.503, 58.503, 58.815, 59.503", \
            "73.253, 72.065, 70.628, 68.815, 66.69, 66.065, 66.003, 66.253, 66.878", \
            "82.815, 81.628, 80.128, 78.19, 75.878, 75.065, 74.878, 75.065, 75.628" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "37.198, 38.019, 39.76, 44.673, 55.477, 63.629, 73.146, 84.367, 90.58, 97.214", \
            "38.766, 39.62, 41.299, 46.199, 56.999, 65.104, 74.673, 85.902, 92.093, 98.769", \
            "41.664, 42.508, 44.187, 49.091, 59.986, 67.984, 77.617, 88.734, 94.879, 101.57", \
            "46.606, 47.362, 49.09, 54.037, 64.791, 72.779, 82.387, 93.443, 99.592, 106.29", \
            "49.726, 50.484, 52.249, 57.116, 67.844, 75.86, 85.422, 96.526, 102.71, 109.35", \
            "53.416, 54.277, 55.925, 60.844, 71.513, 79.48, 88.997, 100.11, 106.24, 112.9", \
            "57.699, 58.458, 60.285, 65.236, 75.782, 83.766, 93.305, 104.34, 110.45, 117.11", \
            "62.895, 63.604, 65.339, 70.23, 80.762, 88.642, 98.125, 109.18, 115.22, 121.82", \
            "68.72, 69.473, 71.247, 76.096, 86.515, 94.298, 103.71, 114.75, 120.81, 127.33", \
            "75.411, 76.179, 77.939, 82.751, 93.017, 100.69, 110.06, 121.06, 127.11, 133.61" \
          );
        }
        fall_constraint (constraint_template_10x9) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 320");
          values ( \
            "33.878, 32.753, 31.378, 29.94, 28.69, 28.503, 28.628, 29.065, 29.815", \
            "35.128, 34.003, 32.628, 31.19, 29.878, 29.753, 29.878, 30.315, 31.065", \
            "37.815, 36.69, 35.315, 33.878, 32.565, 32.44, 32.565, 33.003, 33.753", \
            "43.44, 42.315, 40.94, 39.503, 38.128, 37.94, 38.128, 38.565, 39.315", \
            "47.628, 46.44, 45.065, 43.565, 42.065, 41.94, 42.065, 42.503, 43.19", \
            "52.503, 51.315, 49.94, 48.378, 46.753, 46.565, 46.69, 47.065, 47.815", \
            "58.315, 57.19, 55.753, 54.128, 52.315, 52.065, 52.128, 52.503, 53.19", \
            "65.19, 64.003, 62.565, 60.878, 58.94, 58.503, 58.503, 58.815, 59.503", \
            "73.253, 72.065, 70.628, 68.815, 66.69, 66.065, 66.003, 66.253, 66.878", \
            "82.815, 81.628, 80.128, 78.19, 75.878, 75.065, 74.878, 75.065, 75.628" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        sdf_cond : "~SE";
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "-31.024, -31.81, -34.05, -39.38, -50.04, -57.165, -65.422, -74.735, -79.797, -85.062", \
            "-32.527, -33.456, -35.65, -40.943, -51.54, -58.665, -66.922, -76.235, -81.297, -86.599", \
            "-35.432, -36.348, -38.507, -43.88, -54.352, -61.54, -69.797, -79.11, -84.11, -89.424", \
            "-40.324, -41.163, -43.388, -48.675, -59.165, -66.29, -74.547, -83.797, -88.797, -94.074", \
            "-43.516, -44.38, -46.513, -51.875, -62.228, -69.415, -77.61, -86.86, -91.86, -97.137", \
            "-47.211, -48.056, -50.227, -55.539, -65.853, -72.977, -81.172, -90.422, -95.422, -100.69", \
            "-51.53, -52.33, -54.577, -59.889, -70.103, -77.165, -85.36, -94.547, -99.547, -104.75", \
            "-56.601, -57.441, -59.657, -64.898, -75.04, -82.04, -90.235, -99.36, -104.36, -109.54", \
            "-62.405, -63.24, -65.507, -70.648, -80.665, -87.602, -95.797, -104.92, -109.8, -114.97", \
            "-69.087, -69.904, -72.071, -77.239, -87.04, -93.915, -102.08, -111.18, -116.05, -121.17" \
          );
        }
        fall_constraint (constraint_template_10x8) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 320");
          values ( \
            "-23.138, -22.741, -22.451, -21.772, -21.41, -21.291, -21.055, -20.857", \
            "-24.382, -23.98, -23.689, -23.051, -22.707, -22.527, -22.383, -22.081", \
            "-27.056, -26.673, -26.392, -25.747, -25.408, -25.238, -25.039, -24.808", \
            "-32.654, -32.252, -31.951, -31.303, -30.81, -30.71, -30.622, -30.347", \
            "-36.57, -36.143, -35.87, -35.233, -34.746, -34.647, -34.516, -34.383", \
            "-41.527, -41.084, -40.632, -39.87, -39.316, -39.216, -39.095, -38.954", \
            "-47.155, -46.701, -46.164, -45.361, -44.646, -44.546, -44.389, -44.317", \
            "-53.741, -53.266, -52.683, -51.794, -50.895, -50.795, -50.667, -50.628", \
            "-61.565, -60.979, -60.389, -59.338, -58.335, -58.074, -57.977, -57.961", \
            "-70.711, -70.121, -69.361, -68.241, -67.067, -66.652, -66.58, -66.509" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "-31.024, -31.81, -34.05, -39.38, -50.04, -57.165, -65.422, -74.735, -79.797, -85.062", \
            "-32.527, -33.456, -35.65, -40.943, -51.54, -58.665, -66.922, -76.235, -81.297, -86.599", \
            "-35.432, -36.348, -38.507, -43.88, -54.352, -61.54, -69.797, -79.11, -84.11, -89.424", \
            "-40.324, -41.163, -43.388, -48.675, -59.165, -66.29, -74.547, -83.797, -88.797, -94.074", \
            "-43.516, -44.38, -46.513, -51.875, -62.228, -69.415, -77.61, -86.86, -91.86, -97.137", \
            "-47.211, -48.056, -50.227, -55.539, -65.853, -72.977, -81.172, -90.422, -95.422, -100.69", \
            "-51.53, -52.33, -54.577, -59.889, -70.103, -77.165, -85.36, -94.547, -99.547, -104.75", \
            "-56.601, -57.441, -59.657, -64.898, -75.04, -82.04, -90.235, -99.36, -104.36, -109.54", \
            "-62.405, -63.24, -65.507, -70.648, -80.665, -87.602, -95.797, -104.92, -109.8, -114.97", \
            "-69.087, -69.904, -72.071, -77.239, -87.04, -93.915, -102.08, -111.18, -116.05, -121.17" \
          );
        }
        fall_constraint (constraint_template_10x8) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 320");
          values ( \
            "-23.138, -22.741, -22.451, -21.772, -21.41, -21.291, -21.055, -20.857", \
            "-24.382, -23.98, -23.689, -23.051, -22.707, -22.527, -22.383, -22.081", \
            "-27.056, -26.673, -26.392, -25.747, -25.408, -25.238, -25.039, -24.808", \
            "-32.654, -32.252, -31.951, -31.303, -30.81, -30.71, -30.622, -30.347", \
            "-36.57, -36.143, -35.87, -35.233, -34.746, -34.647, -34.516, -34.383", \
            "-41.527, -41.084, -40.632, -39.87, -39.316, -39.216, -39.095, -38.954", \
            "-47.155, -46.701, -46.164, -45.361, -44.646, -44.546, -44.389, -44.317", \
            "-53.741, -53.266, -52.683, -51.794, -50.895, -50.795, -50.667, -50.628", \
            "-61.565, -60.979, -60.389, -59.338, -58.335, -58.074, -57.977, -57.961", \
            "-70.711, -70.121, -69.361, -68.241, -67.067, -66.652, -66.58, -66.509" \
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
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "37.717, 38.527, 40.248, 45.185, 55.948, 64.103, 73.606, 84.796, 91.003, 97.708", \
            "39.286, 40.054, 41.821, 46.71, 57.499, 65.573, 75.136, 86.321, 92.55, 99.148", \
            "42.274, 43.107, 44.825, 49.761, 60.501, 68.567, 78.196, 89.354, 95.557, 102.24", \
            "47.534, 48.299, 50.068, 54.98, 65.714, 73.723, 83.32, 94.419, 100.56, 107.25", \
            "50.903, 51.666, 53.425, 58.307, 69.046, 77.037, 86.636, 97.711, 103.85, 110.54", \
            "54.953, 55.69, 57.433, 62.344, 73.029, 81.051, 90.511, 101.64, 107.75, 114.43", \
            "59.659, 60.374, 62.161, 67.086, 77.725, 85.616, 95.118, 106.23, 112.35, 118.93", \
            "65.235, 65.948, 67.745, 72.6, 83.182, 91.021, 100.52, 111.58, 117.7, 124.24", \
            "71.634, 72.395, 74.157, 79.084, 89.513, 97.276, 106.7, 117.74, 123.79, 130.34", \
            "79.085, 79.846, 81.605, 86.432, 96.732, 104.46, 113.81, 124.83, 130.89, 137.43" \
          );
        }
        fall_constraint (constraint_template_10x8) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 320");
          values ( \
            "34.345, 33.219, 31.845, 30.407, 29.157, 28.97, 29.157, 30.282", \
            "35.532, 34.407, 33.032, 31.594, 30.345, 30.157, 30.345, 31.532", \
            "37.845, 36.719, 35.344, 33.907, 32.595, 32.47, 32.595, 33.782", \
            "42.344, 41.157, 39.845, 38.345, 37.032, 36.844, 37.032, 38.22", \
            "45.657, 44.469, 43.095, 41.657, 40.22, 40.032, 40.157, 41.345", \
            "49.47, 48.469, 47.095, 45.595, 44.032, 43.845, 43.97, 45.095", \
            "54.532, 53.407, 51.969, 50.407, 48.657, 48.407, 48.532, 49.657", \
            "60.407, 59.282, 57.844, 56.157, 54.282, 53.969, 53.969, 55.032", \
            "67.532, 66.344, 64.907, 63.157, 61.095, 60.532, 60.532, 61.47", \
            "75.97, 74.782, 73.344, 71.469, 69.22, 68.47, 68.345, 69.157" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "37.717, 38.527, 40.248, 45.185, 55.948, 64.103, 73.606, 84.796, 91.003, 97.708", \
            "39.286, 40.054, 41.821, 46.71, 57.499, 65.573, 75.136, 86.321, 92.55, 99.148", \
            "42.274, 43.107, 44.825, 49.761, 60.501, 68.567, 78.196, 89.354, 95.557, 102.24", \
            "47.534, 48.299, 50.068, 54.98, 65.714, 73.723, 83.32, 94.419, 100.56, 107.25", \
            "50.903, 51.666, 53.425, 58.307, 69.046, 77.037, 86.636, 97.711, 103.85, 110.54", \
            "54.953, 55.69, 57.433, 62.344, 73.029, 81.051, 90.511, 101.64, 107.75, 114.43", \
            "59.659, 60.374, 62.161, 67.086, 77.725, 85.616, 95.118, 106.23, 112.35, 118.93", \
            "65.235, 65.948, 67.745, 72.6, 83.182, 91.021, 100.52, 111.58, 117.7, 124.24", \
            "71.634, 72.395, 74.157, 79.084, 89.513, 97.276, 106.7, 117.74, 123.79, 130.34", \
            "79.085, 79.846, 81.605, 86.432, 96.732, 104.46, 113.81, 124.83, 130.89, 137.43" \
          );
        }
        fall_constraint (constraint_template_10x8) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 320");
          values ( \
            "34.345, 33.219, 31.845, 30.407, 29.157, 28.97, 29.157, 30.282", \
            "35.532, 34.407, 33.032, 31.594, 30.345, 30.157, 30.345, 31.532", \
            "37.845, 36.719, 35.344, 33.907, 32.595, 32.47, 32.595, 33.782", \
            "42.344, 41.157, 39.845, 38.345, 37.032, 36.844, 37.032, 38.22", \
            "45.657, 44.469, 43.095, 41.657, 40.22, 40.032, 40.157, 41.345", \
            "49.47, 48.469, 47.095, 45.595, 44.032, 43.845, 43.97, 45.095", \
            "54.532, 53.407, 51.969, 50.407, 48.657, 48.407, 48.532, 49.657", \
            "60.407, 59.282, 57.844, 56.157, 54.282, 53.969, 53.969, 55.032", \
            "67.532, 66.344, 64.907, 63.157, 61.095, 60.532, 60.532, 61.47", \
            "75.97, 74.782, 73.344, 71.469, 69.22, 68.47, 68.345, 69.157" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!ENA";
        sdf_cond : "~ENA";
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "-31.543, -32.315, -34.575, -39.884, -50.44, -57.565, -65.863, -75.176, -80.176, -85.46", \
            "-33.041, -33.901, -36.175, -41.447, -52.002, -59.127, -67.363, -76.676, -81.738, -87.023", \
            "-36.036, -36.972, -39.125, -44.447, -54.977, -62.14, -70.426, -79.676, -84.738, -90.023", \
            "-41.262, -42.141, -44.314, -49.654, -60.074, -67.262, -75.488, -84.738, -89.801, -95.023", \
            "-44.674, -45.521, -47.789, -53.029, -63.449, -70.574, -78.801, -88.051, -93.051, -98.335", \
            "-48.686, -49.57, -51.766, -57.07, -67.393, -74.518, -82.676, -91.926, -96.926, -102.21", \
            "-53.468, -54.277, -56.491, -61.758, -72.018, -79.08, -87.301, -96.488, -101.49, -106.71", \
            "-58.947, -59.818, -62.052, -67.276, -77.405, -84.405, -92.613, -101.8, -106.74, -111.96", \
            "-65.367, -66.197, -68.427, -73.626, -83.655, -90.593, -98.801, -107.93, -112.86, -118.02", \
            "-72.753, -73.603, -75.775, -80.973, -90.805, -97.68, -105.86, -114.93, -119.8, -124.96" \
          );
        }
        fall_constraint (constraint_template_10x8) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 320");
          values ( \
            "-23.605, -23.12, -22.879, -22.253, -21.915, -21.771, -21.527, -21.332", \
            "-24.813, -24.409, -24.126, -23.48, -23.148, -22.886, -22.834, -22.524", \
            "-26.994, -26.681, -26.401, -25.765, -25.43, -25.263, -25.118, -24.809", \
            "-31.564, -31.124, -30.85, -30.093, -29.817, -29.565, -29.537, -29.278", \
            "-34.436, -34.228, -33.962, -33.297, -32.881, -32.78, -32.6, -32.506", \
            "-38.753, -38.242, -37.812, -37.096, -36.577, -36.477, -36.375, -36.264", \
            "-43.438, -42.959, -42.502, -41.703, -41.073, -40.973, -40.879, -40.796", \
            "-49.131, -48.587, -48.075, -47.213, -46.452, -46.349, -46.209, -46.137", \
            "-55.953, -55.38, -54.819, -53.818, -52.901, -52.715, -52.649, -52.516", \
            "-64.051, -63.491, -62.842, -61.777, -60.551, -60.271, -60.227, -60.117" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 226.27, 269.08, 320");
          values ( \
            "-31.543, -32.315, -34.575, -39.884, -50.44, -57.565, -65.863, -75.176, -80.176, -85.46", \
            "-33.041, -33.901, -36.175, -41.447, -52.002, -59.127, -67.363, -76.676, -81.738, -87.023", \
            "-36.036, -36.972, -39.125, -44.447, -54.977, -62.14, -70.426, -79.676, -84.738, -90.023", \
            "-41.262, -42.141, -44.314, -49.654, -60.074, -67.262, -75.488, -84.738, -89.801, -95.023", \
            "-44.674, -45.521, -47.789, -53.029, -63.449, -70.574, -78.801, -88.051, -93.051, -98.335", \
            "-48.686, -49.57, -51.766, -57.07, -67.393, -74.518, -82.676, -91.926, -96.926, -102.21", \
            "-53.468, -54.277, -56.491, -61.758, -72.018, -79.08, -87.301, -96.488, -101.49, -106.71", \
            "-58.947, -59.818, -62.052, -67.276, -77.405, -84.405, -92.613, -101.8, -106.74, -111.96", \
            "-65.367, -66.197, -68.427, -73.626, -83.655, -90.593, -98.801, -107.93, -112.86, -118.02", \
            "-72.753, -73.603, -75.775, -80.973, -90.805, -97.68, -105.86, -114.93, -119.8, -124.96" \
          );
        }
        fall_constraint (constraint_template_10x8) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 113.14, 160, 320");
          values ( \
            "-23.605, -23.12, -22.879, -22.253, -21.915, -21.771, -21.527, -21.332", \
            "-24.813, -24.409, -24.126, -23.48, -23.148, -22.886, -22.834, -22.524", \
            "-26.994, -26.681, -26.401, -25.765, -25.43, -25.263, -25.118, -24.809", \
            "-31.564, -31.124, -30.85, -30.093, -29.817, -29.565, -29.537, -29.278", \
            "-34.436, -34.228, -33.962, -33.297, -32.881, -32.78, -32.6, -32.506", \
            "-38.753, -38.242, -37.812, -37.096, -36.577, -36.477, -36.375, -36.264", \
            "-43.438, -42.959, -42.502, -41.703, -41.073, -40.973, -40.879, -40.796", \
            "-49.131, -48.587, -48.075, -47.213, -46.452, -46.349, -46.209, -46.137", \
            "-55.953, -55.38, -54.819, -53.818, -52.901, -52.715, -52.649, -52.516", \
            "-64.051, -63.491, -62.842, -61.777, -60.551, -60.271, -60.227, -60.117" \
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
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "19.916, 20.416, 22.166, 26.416, 31.016, 36.678, 43.428, 51.203, 59.966, 69.787" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!ENA * SE";
        sdf_cond : "~ENA & SE";
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "27.543, 29.649, 34.086, 44.154, 51.019, 58.948, 67.759, 77.458, 88.164, 99.528" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "ENA";
        sdf_cond : "ENA";
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "27.543, 29.66, 34.097, 44.162, 51.032, 58.964, 67.777, 77.476, 88.185, 99.546" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_10x10) {
          index_1 ("5, 10, 20, 40, 56.57, 80, 113.14, 160, 226.27, 320");
          values ( \
            "27.543, 29.66, 34.097, 44.162, 51.032, 58.964, 67.777, 77.476, 88.185, 99.546" \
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
