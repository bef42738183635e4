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
      capacitance : 0.0026834;
      rise_capacitance : 0.0026287;
      fall_capacitance : 0.0027381;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0027790;
      rise_capacitance : 0.0027881;
      fall_capacitance : 0.0027698;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0030421;
      rise_capacitance : 0.0030849;
      fall_capacitance : 0.0029992;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
    }
  }
}
