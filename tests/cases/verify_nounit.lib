/* A setup table in a library without time_unit */
library (verify_nounit) {
  delay_model : table_lookup;
  lu_table_template (check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.8");
    index_2 ("0.1, 0.4");
  }
  cell (good_ff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_2x2) {
          values ("0.11, 0.12", "0.31, 0.32");
        }
      }
    }
  }
}
