/* Small library for the kit reader tests, with made-up axes */
library (kit_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02");
  }
  lu_table_template (check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  cell (template_only) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("1, 2", \
                  "3, 4", \
                  "5, 6");
        }
        cell_fall (delay_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (wide_first) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_2 ("0.01, 0.04");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_3x2) {
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (wide_last) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_3x2) {
          index_2 ("0.01, 0.04");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (checks_disagree) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_2x2) {
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (check_2x2) {
          index_1 ("0.1, 0.5");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (no_limit) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (bad_index) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_2 ("0.01, 0.0x2");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (unclosed) {
    pin (A) {
      direction : input;
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (after_unclosed) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
