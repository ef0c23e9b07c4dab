/* INV_X1 in ps, fF and nW, 3 by 4 tables with 100 ps in the middle row and four 2.5 fF loads in the third column */
library (reader_case) {
  time_unit : "1ps";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,ff);
  nom_voltage : 3;
  nom_temperature : 125;
  cell (INV_X1) {
    area : 10.8864;
    pin (A) {
      direction : "input";
      capacitance : 2.5;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x4) {
          index_1 ("25, 100, 400");
          index_2 ("2.5, 5, 10, 20");
          values ("40, 41, 42, 43", "50, 51, 52, 53", "60, 61, 62, 63");
        }
        cell_fall (delay_3x4) {
          index_1 ("25, 100, 400");
          index_2 ("2.5, 5, 10, 20");
          values ("70, 71, 72, 73", "80, 81, 82, 83", "90, 91, 92, 93");
        }
      }
    }
  }
}
