/* Deliberately faulty test input: FLOP maps, and Yosys warns on the next_state of BROKEN */
library (yosys_warning) {
  time_unit : "1ps";
  cell (FLOP) {
    area : 0.3;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (BROKEN) {
    area : 0.3;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "#D";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
