/* two cells of the same inputs in fF: MATCH pins A and B 100 fF, STAGED A 104.99 fF and B 95.01 fF */
library (match_case) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  nom_voltage : 3.3;
  nom_temperature : 25;
  cell (MATCH) {
    pin (A) {
      direction : "input";
      capacitance : 100;
    }
    pin (B) {
      direction : "input";
      capacitance : 100;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell (STAGED) {
    pin (A) {
      direction : "input";
      capacitance : 104.99;
    }
    pin (B) {
      direction : "input";
      capacitance : 95.01;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
}
