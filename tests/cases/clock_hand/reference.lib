library (reference) {
  capacitive_load_unit (1,pf);
  cell (ref_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
