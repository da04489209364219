/* Header with its own template names, found by their variables */
library (renamed) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 85;
  nom_voltage : 0.8;
  operating_conditions (typical) {
    process : 1;
    temperature : 85;
    voltage : 0.8;
  }
  default_operating_conditions : typical;
  default_max_transition : 0.4;
  lu_table_template (slope_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.4");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (data_by_clock) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.03, 0.3");
  }
  lu_table_template (pulse_by_slope) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.5");
  }
  cell (ONE) {
    area : 0.5;
    garbled cell text that the header reader never reaches
  }
}
