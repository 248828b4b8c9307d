library (stray) {
  time_unit : "1ns";
  cell (INV_2) {
    area 17.136;
  }
}
