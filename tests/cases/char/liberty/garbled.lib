library (zidra_probe) {
  delay_model : table_lookup;
  cell (zi_inv_1) {
    area : ;
    pin (A {
      direction : input;
