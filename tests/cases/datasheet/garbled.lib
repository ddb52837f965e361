library (weftpad_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (wp_dxor2_1) {
    area : 36.288;
    pin (CLK) {
      direction : input;
      capacitance 0.001;
      clock : true;
    }
  }
}
