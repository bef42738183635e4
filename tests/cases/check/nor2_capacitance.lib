/* sg13g2_nor2_1 at typ_1p20V_25C with made-up pin capacitance: A rises at 4.0 fF and falls at 3.6 fF, B rises at 3.02 fF and falls at 2.98 fF */
library (check_nor2_capacitance) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0038000;
      rise_capacitance : 0.0040000;
      fall_capacitance : 0.0036000;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030000;
      rise_capacitance : 0.0030200;
      fall_capacitance : 0.0029800;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }
}
