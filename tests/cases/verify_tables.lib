/* Small library for the verify tests, with made-up constraint tables */
library (verify_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (check_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.1, 0.4");
  }
  lu_table_template (turned_3x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.05, 0.5");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02");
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
        rise_constraint (check_3x2) {
          values ("0.11, 0.12", "0.21, 0.22", "0.31, 0.32");
        }
        fall_constraint (check_3x2) {
          values ("0.13, 0.14", "0.23, 0.24", "0.33, 0.34");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (check_3x2) {
          values ("-0.01, -0.02", "-0.03, -0.04", "-0.05, -0.06");
        }
        fall_constraint (check_3x2) {
          values ("0.01, 0.02", "0.03, 0.04", "0.05, 0.06");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (turned_ff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (turned_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (ragged_ff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (turned_3x2) {
          values ("1, 2", "3, 4, 9", "5, 6");
        }
      }
    }
  }
  cell (short_ff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (turned_3x2) {
          values ("1, 2", "3", "5, 6");
        }
      }
    }
  }
  cell (garbled_ff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (check_3x2) {
          values ("0.11, 0.12", "0.21, late", "0.31, 0.32");
        }
      }
    }
  }
  cell (delay_only) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
