/* Small library for the delay study tests, with no load unit */
library (study_nounit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.9");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (turned_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.1, 0.3, 0.9");
  }
  lu_table_template (check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  cell (good_ff) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_2x2) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          values ("0.11, 0.12", "0.21, 0.22", "0.31, 0.32");
        }
        rise_transition (delay_3x2) {
          values ("0.05, 0.15", "0.06, 0.16", "0.07, 0.17");
        }
        rise_power (delay_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (turned_2x3) {
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53");
        }
      }
    }
  }
  cell (ragged_ff) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (turned_2x3) {
          values ("0.41, 0.42, 0.43", "0.51, 0.52");
        }
      }
    }
  }
  cell (garbled_ff) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          values ("0.11, 0.12", "0.21, 0.2x2", "0.31, 0.32");
        }
      }
    }
  }
  cell (checks_only) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_2x2) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
      }
    }
  }
}
