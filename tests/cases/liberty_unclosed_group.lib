library (unclosed) {
  time_unit : "1ps";
  cell (ONE) {
    area : 0.5;
}
