/* a Liberty file cut off inside a pin group */
library (hitox33_tt_3p30V_25C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (INV_X1) {
    area : 10.8864;
    pin (A) {
      direction : "input";
      capacitance :
