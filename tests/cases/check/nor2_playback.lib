/* sg13g2_nor2_1 at typ_1p20V_25C with the op values of this kit; A&B is written 37 pW too high */
library (check_nor2_playback) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nor2_1) {
    cell_leakage_power : 88.2806;
    leakage_power () {
      when : "!A&!B";
      value : 81.3175;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 100.7120;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 70.3317;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 100.7613;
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
