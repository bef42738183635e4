/* sg13g2_ebufn_2 at typ_1p20V_25C with made-up pin capacitance: Z with its driver off rises at 5.4 fF and falls at 4.6 fF */
library (check_ebufn_capacitance) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_ebufn_2) {
    pin (A) {
      direction : input;
      capacitance : 0.0033000;
      rise_capacitance : 0.0033000;
      fall_capacitance : 0.0033000;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0061500;
      rise_capacitance : 0.0061500;
      fall_capacitance : 0.0061500;
    }
    pin (Z) {
      direction : output;
      function : "A&!TE_B";
      three_state : "TE_B";
      capacitance : 0.0050000;
      rise_capacitance : 0.0054000;
      fall_capacitance : 0.0046000;
    }
  }
}
