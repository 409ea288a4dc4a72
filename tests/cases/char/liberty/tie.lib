library (zidra_probe) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (zi_tie) {
    area : 7.8624;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
