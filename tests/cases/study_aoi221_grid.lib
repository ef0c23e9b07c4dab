/* AOI221_X1 at tt for tests/test_study.py, 3 by 4 tables with 0.1 ns in the middle row and four 2.736 fF loads in the third column */
library (study_grid_case) {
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
      value : 2.25;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 1.25;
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
      capacitance : 0.0052;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B|C&D|E)";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x4) {
          index_1 ("0.025, 0.1, 0.4");
          index_2 ("0.002736, 0.005472, 0.010944, 0.021888");
          values ("0.100, 0.101, 0.102, 0.103", "0.110, 0.111, 0.112, 0.113", "0.120, 0.121, 0.122, 0.123");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.025, 0.1, 0.4");
          index_2 ("0.002736, 0.005472, 0.010944, 0.021888");
          values ("0.200, 0.201, 0.202, 0.203", "0.210, 0.211, 0.212, 0.213", "0.220, 0.221, 0.222, 0.223");
        }
      }
      timing () {
        related_pin : "C";
        cell_rise (delay_3x4) {
          index_1 ("0.025, 0.1, 0.4");
          index_2 ("0.002736, 0.005472, 0.010944, 0.021888");
          values ("0.300, 0.301, 0.302, 0.303", "0.310, 0.311, 0.312, 0.313", "0.320, 0.321, 0.322, 0.323");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.025, 0.1, 0.4");
          index_2 ("0.002736, 0.005472, 0.010944, 0.021888");
          values ("0.400, 0.401, 0.402, 0.403", "0.410, 0.411, 0.412, 0.413", "0.420, 0.421, 0.422, 0.423");
        }
      }
      timing () {
        related_pin : "E";
        cell_rise (delay_3x4) {
          index_1 ("0.025, 0.1, 0.4");
          index_2 ("0.002736, 0.005472, 0.010944, 0.021888");
          values ("0.500, 0.501, 0.502, 0.503", "0.510, 0.511, 0.512, 0.513", "0.520, 0.521, 0.522, 0.523");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.025, 0.1, 0.4");
          index_2 ("0.002736, 0.005472, 0.010944, 0.021888");
          values ("0.600, 0.601, 0.602, 0.603", "0.610, 0.611, 0.612, 0.613", "0.620, 0.621, 0.622, 0.623");
        }
      }
    }
  }
}
