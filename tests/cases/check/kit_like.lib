/* kit-shaped reference for the kit comparison test; when strings name the output as the kit's do, values are invented; einvn_2 has no group for its three-stated states, as in the kit */
library (kit_like_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  operating_conditions (kit_like_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : kit_like_typ_1p20V_25C;
  cell (sg13g2_inv_1) {
    cell_leakage_power : 75;
    leakage_power () {
      value : 100;
      when : "A&!Y";
    }
    leakage_power () {
      value : 50;
      when : "!A&Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (sg13g2_nor2_1) {
    cell_leakage_power : 77.5;
    leakage_power () {
      value : 70;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 80;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 100;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 60;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
    }
  }
  cell (sg13g2_einvn_2) {
    cell_leakage_power : 250;
    leakage_power () {
      value : 200;
      when : "!A&!TE_B&Z";
    }
    leakage_power () {
      value : 300;
      when : "A&!TE_B&!Z";
    }
    pin (Z) {
      direction : "output";
      function : "!(A)";
      three_state : "TE_B";
    }
    pin (A) {
      direction : "input";
    }
    pin (TE_B) {
      direction : "input";
    }
  }
}
