/* a cut-down Liberty at tt for tests/test_study.py, 2 by 2 tables around 0.1 ns and four 2.736 fF loads */
library (study_case) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  cell (AOI221_X1) {
    area : 72.576;
    leakage_power () {
      value : 0.25;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.5;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 1.75;
      when : "A&!B&!C&!D&E";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0045;
    }
    pin (E) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B|C&D|E)";
      timing () {
        related_pin : "A";
        when : "B&!C&!D&!E";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.11, 0.12", "0.13, 0.14");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.21, 0.22", "0.23, 0.24");
        }
      }
      timing () {
        related_pin : "C";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.31, 0.32", "0.33, 0.34");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.41, 0.42", "0.43, 0.44");
        }
      }
      timing () {
        related_pin : "E";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.51, 0.52", "0.53, 0.54");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.61, 0.62", "0.63, 0.64");
        }
      }
      timing () {
        related_pin : "E";
        when : "A&!B&!C&!D";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.9, 0.9", "0.9, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005472, 0.010944");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
    }
  }
}
