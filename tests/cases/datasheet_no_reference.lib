/* AOI221_SPLIT_X1 without its reference AOI221_X1 */
library (hitox33_case) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4");
    index_2 ("0.005, 0.02");
  }
  cell (INV_X1) {
    area : 10.8864;
    pin (A) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
  cell (AOI221_SPLIT_X1) {
    area : 72.576;
    pin (Y) {
      direction : "output";
      function : "!(A&B|C&D|E)";
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        when : "!A&!B&D&!E";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.25", "0.8, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.4", "0.8, 0.9");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.18", "0.8, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.25", "0.8, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.4", "0.8, 0.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.1852", "0.8, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.25", "0.8, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.4", "0.8, 0.9");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.15", "0.8, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.25", "0.8, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.4", "0.8, 0.9");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.18", "0.8, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.25", "0.8, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.4", "0.8, 0.9");
        }
      }
      timing () {
        related_pin : "E";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.14", "0.8, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.25", "0.8, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.2", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.005, 0.02");
          values ("0.09, 0.4", "0.8, 0.9");
        }
      }
    }
  }
}
