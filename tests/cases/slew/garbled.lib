library (slew_case) {
  cell (DFLAT_1) {
    area : 1.0;
    pin (D) {
      direction : input;
      max_transition : 1.5;
    }
    pin (CLK) {
    