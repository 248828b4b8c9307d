library (slew_case) {
  cell (DFLAT_1) {
    area : 1.0;
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 2;
    }
    pin (Q) {
      direction : output;
    }
  }
}
