/* sg13g2_nor2_1 at typ_1p20V_25C with the state A&B only, for comparing its playback with its op value */
library (check_nor2_one_state) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nor2_1) {
    cell_leakage_power : 63.7613;
    leakage_power () {
      when : "A&B";
      value : 63.7613;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }
}
