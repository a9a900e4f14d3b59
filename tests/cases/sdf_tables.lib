/* A hand-made library of one made-up cell, for the SDF tests: every table's
   four corners differ, and the delay template lists the load first. */
library (sdf_tables) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.1, 0.5, 2.0");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5, 2.0");
    index_2 ("0.1, 0.5, 2.0");
  }
  cell (cellx) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.05, 0.04, 0.02", "0.07, 0.05, 0.01", "0.12, 0.09, 0.03");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.10, 0.16, 0.40", "0.18, 0.25, 0.52", "0.50, 0.61, 0.95");
        }
        cell_fall (delay_3x3) {
          values ("0.12, 0.17, 0.45", "0.20, 0.28, 0.55", "0.55, 0.66, 0.99");
        }
      }
    }
  }
}
