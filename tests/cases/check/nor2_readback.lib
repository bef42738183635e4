/* hand-written read-back case; the values are invented and match the result built in test_readback.cpp */
library (check_nor2_readback) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 78.7500;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B";
      value : 80.1234;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A&B";
      value : 100.5678;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&!B";
      value : 70.4321;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A&B";
      value : 63.8767;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036500;
      rise_capacitance : 0.0037000;
      fall_capacitance : 0.0036000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0041500;
      rise_capacitance : 0.0042000;
      fall_capacitance : 0.0041000;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A|B)";
    }
  }
}
