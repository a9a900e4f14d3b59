/* The library of sdf_tables.lib with time_unit 1ps, its values and slew
   index points a thousand times as large, for the SDF tests of TIMESCALE. */
library (sdf_tables) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("100, 500, 2000");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("100, 500, 2000");
    index_2 ("100, 500, 2000");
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
          values ("50, 40, 20", "70, 50, 10", "120, 90, 30");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("100, 160, 400", "180, 250, 520", "500, 610, 950");
        }
        cell_fall (delay_3x3) {
          values ("120, 170, 450", "200, 280, 550", "550, 660, 990");
        }
      }
    }
  }
}
