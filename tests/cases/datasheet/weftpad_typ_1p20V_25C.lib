library (weftpad_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (weftpad_typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : weftpad_typ_1p20V_25C;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.07, 0.5");
    index_2 ("0.02, 0.07, 0.5");
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  cell (wp_dxor2_1) {
    area : 36.288;
    cell_leakage_power : 100;
    leakage_power () { value : 100; when : "!CLK&!P&!P_N&!C&!C_N"; }
    leakage_power () { value : 100; when : "CLK&P&!P_N&C&!C_N"; }
    leakage_power () { value : 100; when : "CLK&!P&P_N&C&!C_N"; }
    pin (CLK) {
      direction : input;
      capacitance : 0.001;
      clock : true;
    }
    pin (P) {
      direction : input;
      capacitance : 0.001;
    }
    pin (P_N) {
      direction : input;
      capacitance : 0.001;
    }
    pin (C) {
      direction : input;
      capacitance : 0.001;
    }
    pin (C_N) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S) {
      direction : output;
      function : "CLK & (P & C_N | P_N & C)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "P_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.00200, 0.00300, 0.00400, 0.00500, 0.00600", "0.00260, 0.00360, 0.00460, 0.00560, 0.00660", "0.00320, 0.00420, 0.00520, 0.00620, 0.00720", "0.00380, 0.00480, 0.00580, 0.00680, 0.00780", "0.00440, 0.00540, 0.00640, 0.00740, 0.00840");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.00200, 0.00300, 0.00400, 0.00500, 0.00600", "0.00260, 0.00360, 0.00460, 0.00560, 0.00660", "0.00320, 0.00420, 0.00520, 0.00620, 0.00720", "0.00380, 0.00480, 0.00580, 0.00680, 0.00780", "0.00440, 0.00540, 0.00640, 0.00740, 0.00840");
        }
      }
    }
    pin (S_N) {
      direction : output;
      function : "CLK & (P & C | P_N & C_N)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "P_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.00200, 0.00300, 0.00400, 0.00500, 0.00600", "0.00260, 0.00360, 0.00460, 0.00560, 0.00660", "0.00320, 0.00420, 0.00520, 0.00620, 0.00720", "0.00380, 0.00480, 0.00580, 0.00680, 0.00780", "0.00440, 0.00540, 0.00640, 0.00740, 0.00840");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.00200, 0.00300, 0.00400, 0.00500, 0.00600", "0.00260, 0.00360, 0.00460, 0.00560, 0.00660", "0.00320, 0.00420, 0.00520, 0.00620, 0.00720", "0.00380, 0.00480, 0.00580, 0.00680, 0.00780", "0.00440, 0.00540, 0.00640, 0.00740, 0.00840");
        }
      }
    }
  }
  cell (wp_gpn_1) {
    area : 68.947;
    cell_leakage_power : 100;
    leakage_power () { value : 100; when : "!CLK&A&!A_N&B&!B_N"; }
    pin (CLK) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.07, 0.5");
          index_2 ("0.02, 0.07, 0.5");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
    }
    pin (G) {
      direction : output;
      function : "CLK & A & B";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
    }
    pin (N) {
      direction : output;
      function : "CLK & A_N & B_N";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
    }
    pin (P) {
      direction : output;
      function : "CLK & (A & B_N | A_N & B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
    }
    pin (P_N) {
      direction : output;
      function : "CLK & (A & B | A_N & B_N)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.05000, 0.07500, 0.10000, 0.12500, 0.15000", "0.06500, 0.09000, 0.11500, 0.14000, 0.16500", "0.08000, 0.10500, 0.13000, 0.15500, 0.18000", "0.09500, 0.12000, 0.14500, 0.17000, 0.19500", "0.11000, 0.13500, 0.16000, 0.18500, 0.21000");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1.0");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.03000, 0.04500, 0.06000, 0.07500, 0.09000", "0.03900, 0.05400, 0.06900, 0.08400, 0.09900", "0.04800, 0.06300, 0.07800, 0.09300, 0.10800", "0.05700, 0.07200, 0.08700, 0.10200, 0.11700", "0.06600, 0.08100, 0.09600, 0.11100, 0.12600");
        }
      }
    }
  }
}
