library (cut) {
  leakage_power_unit : "1pW";
  cell (nor2) {
    area : 7.2576;
    leakage_power () {
      value : 75.3193;
      when : "A&!B";
    }
    leakage_power () {
      value : 87.0854;
