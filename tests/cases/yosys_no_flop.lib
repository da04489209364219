/* Test input: a library with one inverter and no flop */
library (yosys_no_flop) {
  time_unit : "1ps";
  cell (INV) {
    area : 0.05;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
