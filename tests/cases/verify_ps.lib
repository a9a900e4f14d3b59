/* The same setup table as verify_tables.lib, in ps */
library (verify_ps) {
  delay_model : table_lookup;
  time_unit : "1ps";
  lu_table_template (check_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("50, 200, 800");
    index_2 ("100, 400");
  }
  cell (good_ff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_3x2) {
          values ("110, 120", "210, 220", "310, 320");
        }
      }
    }
  }
}
