/* ---------------------------------------------------------------------------
   index_points.lib : written by hand for the own-index reader tests
   --------------------------------------------------------------------------- */
library (index_points) {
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
  lu_table_template (constraint_template_7x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_template_8x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (mpw_constraint_template_8x8) {
    variable_1 : constrained_pin_transition;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.27, 320");
          values ( \
            "30.1, 31, 32.6, 35.2, 39.8, 47.5, 53.9, 62.4" \
          );
        }
        fall_constraint (mpw_constraint_template_8x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.27, 320");
          values ( \
            "28, 28.9, 30.4, 33.1, 37.6, 45, 51.2, 59.3" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.27, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.1, 8.5, 6.3, 3, -1.1, -6.4, -13.5", \
            "11.5, 9.8, 7.5, 4.4, 0.2, -5.1, -12.2", \
            "13.5, 11.9, 9.6, 6.4, 2.3, -3.1, -10.2", \
            "17.4, 15.8, 13.2, 9.7, 5.4, 0, -7.2", \
            "23, 21.4, 18.4, 14.4, 9.7, 4.1, -3.1", \
            "31, 29.3, 26.2, 21.5, 16, 9.7, 2.1", \
            "36.2, 34.5, 31.2, 26.3, 20.4, 13.6, 5.8", \
            "42.1, 40.3, 37, 31.9, 25.5, 18.3, 9.7" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 28.28, 40, 80, 160, 320");
          values ( \
            "-2, -1, 0.8, 2.1, 3.9, 7.2, 12, 18.5", \
            "-2.6, -1.5, 0.2, 1.6, 3.3, 6.6, 11.4, 17.9", \
            "-3.5, -2.4, -0.7, 0.6, 2.4, 5.7, 10.5, 17", \
            "-5, -3.9, -2.2, -0.9, 0.9, 4.2, 9, 15.5", \
            "-7.1, -6, -4.3, -3, -1.2, 2.1, 6.9, 13.4", \
            "-9.9, -8.8, -7.1, -5.8, -4, -0.7, 4.1, 10.6", \
            "-12.8, -11.7, -10, -8.7, -6.9, -3.6, 1.2, 7.7" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
