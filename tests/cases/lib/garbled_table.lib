library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_2) {
    area : 17.136;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1");
          index_2 ("0.002, 0.01");
          values ("0.02, 0.03", "0.04");
        }
      }
    }
  }
}
