/* kit-shaped library holding each kind of number the kit's Liberty has; values invented */
library (numbers) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  default_wire_load : "1k";
  input_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.2;
  default_max_transition : .5;
  wire_load ("1k") {
    capacitance : 1.5e-3;
    slope : 67.44;
    fanout_length (1, 141.4);
  }
  wire_load_selection ("4_metls_routing") {
    wire_load_from_area (0, 635, 0_1k);
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.0186, 0.0966");
  }
  cell (tie) {
    area : 3.6288;
    pin (H) {
      direction : "output";
      function : "1";
    }
  }
  cell (inv) {
    area : 5.4432;
    cell_leakage_power : 63.0032;
    leakage_power () {
      value : 82.469;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00283;
      rise_capacitance_range (0.00264, 0.00301);
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0055, +0.0513");
          values ( \
            "0.0276, 0.1654", \
            "0.0452, 0.2007" \
          );
        }
      }
    }
  }
}
