/* ---------------------------------------------------------------------------
   histograms.lib : output arcs for the histogram classes
   --------------------------------------------------------------------------- */
library (histograms) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("47.5"); }
        rise_transition (scalar) { values ("20.5"); }
        cell_fall (scalar) { values ("45.0"); }
        fall_transition (scalar) { values ("18.0"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.3"); }
      }
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("33.0"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (scalar) { values ("99.0"); }
      }
    }
  }
}
