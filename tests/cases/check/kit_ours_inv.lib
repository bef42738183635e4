/* staged-shaped inv_1 for the kit comparison test; values invented, -10% and +10% against kit_like.lib */
library (kit_ours_inv) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_inv_1) {
    cell_leakage_power : 72.5000;
    leakage_power () {
      when : "A";
      value : 90.0000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 55.0000;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
