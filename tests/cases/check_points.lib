/* Setup tables of sg13g2_dfrbp_1 on a grown index, made-up values, for the check point tests */
library (check_points) {
  comment : "Made-up tables for the check point tests.";
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (check_5x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.2, 0.3, 0.9");
    index_2 ("0.02, 0.2, 1.0");
  }
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_5x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.024", "0.031, 0.033, 0.036", \
            "0.041, 0.044, 0.048", "0.051, 0.055, 0.062");
        }
        fall_constraint (check_5x3) {
          index_1 ("0.02, 0.1, 0.3, 0.9");
          values ("0.015, 0.016, 0.017", "0.025, 0.026, 0.028", "0.045, 0.048, 0.052", \
            "0.055, 0.059, 0.066");
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_5x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.024", "0.031, 0.033, 0.036", \
            "0.041, 0.044, 0.048", "0.051, 0.055, 0.062");
        }
      }
    }
  }
}
