/* sg13g2_inv_1 at typ_1p20V_25C; pin A holds the values capacitance.sp gives with its 100 ps ramp */
library (check_inv_capacitance) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_inv_1) {
    leakage_power () {
      when : "!A";
      value : 40.0000;
    }
    leakage_power () {
      when : "A";
      value : 80.0000;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0037493;
      rise_capacitance : 0.0037493;
      fall_capacitance : 0.0037492;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
