library (cases) {
  capacitive_load_unit (1,ff);
  cell (wp_first_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 10;
    }
  }
  cell (wp_second_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 20;
    }
  }
}
