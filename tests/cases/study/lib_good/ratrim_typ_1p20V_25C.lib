library (ratrim_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (ratrim_hold_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0014;
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.399;
    }
  }
  cell (ratrim_pdly2_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.36;
    }
  }
}
