library (cases) {
  capacitive_load_unit (1,pf);
  cell (wp_first_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.010;
    }
  }
  cell (wp_second_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.020;
    }
  }
}
