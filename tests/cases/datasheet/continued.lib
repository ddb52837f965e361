/* the reader's forms: comments, continued lines, values without a semicolon */
library (continued) {
  capacitive_load_unit (1, ff) ;
  leakage_power_unit : "1nW";
  time_unit : "1ps"
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("4, 8");
    index_2 ("20, 70");
  }
  cell ("wp_dxor2_1") {
    area : 36.288 ;
    cell_leakage_power : 0.25;
    pin (CLK) { direction : input; capacitance : 1.5; clock : true; }
    pin (S) {
      direction : output;
      function : "CLK & \
(P & C_N | P_N & C)";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) {
          values ("10, 20", \
                  "30, 40");
        }
      }
    }
  }
}
