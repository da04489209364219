library (unclosed) {
  time_unit : "1ps";
  /* this comment is never closed
  cell (ONE) {
  }
}
