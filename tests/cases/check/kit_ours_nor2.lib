/* staged-shaped nor2_1 for the kit comparison test; values invented, +20%, -5%, +30% and 0% against kit_like.lib */
library (kit_ours_nor2) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nor2_1) {
    cell_leakage_power : 78.0000;
    leakage_power () {
      when : "!A&!B";
      value : 96.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 95.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 91.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 60.0000;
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
