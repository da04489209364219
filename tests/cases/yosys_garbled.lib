/* Deliberately broken test input: the group of cell FLOP is never closed */
library (yosys_garbled) {
  time_unit : "1ps";
  cell (FLOP) {
    area : 0.3;
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input;
}
