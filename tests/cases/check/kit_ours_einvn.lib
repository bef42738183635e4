/* staged-shaped einvn_2 for the kit comparison test; values invented, +5% and -5% against kit_like.lib in the driven states */
library (kit_ours_einvn) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_einvn_2) {
    cell_leakage_power : 196.2500;
    leakage_power () {
      when : "!A&!TE_B";
      value : 210.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 120.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 285.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 170.0000;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }
}
