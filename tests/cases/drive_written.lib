library (drive_written) {
  capacitive_load_unit (1,ff);
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 3.6;
      rise_capacitance : 3.5;
      fall_capacitance : 3.6;
    }
    pin (D) {
      direction : input;
      capacitance : 1.5;
      rise_capacitance : 1.5;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 5.1;
      rise_capacitance : 5.1;
      fall_capacitance : five;
    }
  }
}
