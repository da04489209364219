library (garbled) {
  time_unit : "1ps";
  cell (ONE) {
    area : 0.5 0.6;
  }
}
