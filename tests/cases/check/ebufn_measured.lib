/* sg13g2_ebufn_2 at typ_1p20V_25C; the pins hold the values capacitance.sp gives, Z with its driver off */
library (check_ebufn_measured) {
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
      capacitance : 0.0032989;
      rise_capacitance : 0.0032978;
      fall_capacitance : 0.0033001;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0061551;
      rise_capacitance : 0.0061520;
      fall_capacitance : 0.0061582;
    }
    pin (Z) {
      direction : output;
      function : "A&!TE_B";
      three_state : "TE_B";
      capacitance : 0.0049886;
      rise_capacitance : 0.0051040;
      fall_capacitance : 0.0048733;
    }
  }
}
