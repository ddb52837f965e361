/* cut down to the clock arcs of wp_gpn_1 for the run of tests/char/bound_check.py in its unit tests: the tables of G
   are far below any simulation, and those of N, P and P_N far above */
library (weftpad_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (wp_gpn_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (G) {
      direction : "output";
      function : "CLK & A & B";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
      }
    }
    pin (N) {
      direction : "output";
      function : "CLK & A_N & B_N";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
      }
    }
    pin (P) {
      direction : "output";
      function : "CLK & (A & B_N | A_N & B)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
      }
    }
    pin (P_N) {
      direction : "output";
      function : "CLK & (A & B | A_N & B_N)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "5, 5", \
            "5, 5" \
          );
        }
      }
    }
  }
}
