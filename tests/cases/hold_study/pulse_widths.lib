library (ratrim_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (ratrim_dly_s4_1) {
    area : 14.5152;
    pin (A) {
      direction : "input";
      min_pulse_width_high : 1.45;
      min_pulse_width_low : 1.4;
      capacitance : 0.00144;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (ratrim_hold_1) {
    area : 12.7008;
    pin (A) {
      direction : "input";
      min_pulse_width_high : 1.2;
      min_pulse_width_low : 1.3;
      capacitance : 0.00141;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (ratrim_pdly2_1) {
    area : 39.0096;
    pin (A) {
      direction : "input";
      capacitance : 0.00146;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
}
