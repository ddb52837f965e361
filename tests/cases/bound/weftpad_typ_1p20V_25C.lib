/* cut down to the timing of wp_dxor2_1 for the tests of tests/char/bound_check.py, with made-up values */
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
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (wp_dxor2_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (P) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (P_N) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (C_N) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (S) {
      direction : "output";
      function : "CLK & (P & C_N | P_N & C)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.321, 0.6004", \
            "0.4102, 0.7324" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1411, 0.5713", \
            "0.1438, 0.5735" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.2104, 0.4305", \
            "0.2871, 0.5125" \
          );
        }
        fall_transition (delay_template_3x2) {
          index_1 ("0.07, 0.285, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.0712, 0.3011", \
            "0.0804, 0.3028", \
            "0.0921, 0.3031" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3302, 0.6202", \
            "0.4312, 0.7302" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
      timing () {
        related_pin : "P_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3281, 0.6181", \
            "0.4291, 0.7281" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3125, 0.6025", \
            "0.4135, 0.7125" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3207, 0.6107", \
            "0.4217, 0.7207" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
    }
    pin (S_N) {
      direction : "output";
      function : "CLK & (P & C | P_N & C_N)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3811, 0.6702", \
            "0.4725, 0.8041" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1502, 0.5921", \
            "0.1533, 0.5936" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.2316, 0.4612", \
            "0.3102, 0.5583" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.0745, 0.3102", \
            "0.0853, 0.3145" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3904, 0.6804", \
            "0.4914, 0.7904" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
      timing () {
        related_pin : "P_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3877, 0.6777", \
            "0.4887, 0.7877" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3718, 0.6618", \
            "0.4728, 0.7718" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.3826, 0.6726", \
            "0.4836, 0.7826" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.07, 0.5");
          index_2 ("0.008, 0.04");
          values ( \
            "0.1425, 0.5802", \
            "0.1451, 0.5829" \
          );
        }
      }
    }
  }
}
