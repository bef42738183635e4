/* sg13g2_nand3_1 at typ_1p20V_25C; pin capacitance as capacitance.sp gives it with its 100 ps ramp */
library (check_nand3_capacitance) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nand3_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0026882;
      rise_capacitance : 0.0026373;
      fall_capacitance : 0.0027392;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0027748;
      rise_capacitance : 0.0027882;
      fall_capacitance : 0.0027614;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0030398;
      rise_capacitance : 0.0030848;
      fall_capacitance : 0.0029948;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
    }
  }
}
