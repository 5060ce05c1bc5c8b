library (tidy_margins_case) {
  delay_model : table_lookup;
  leakage_power_unit : "1furlong";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (tm_tiehi_1) {
    area : 5.4432;
    cell_leakage_power : 6.04551;
    leakage_power () {
      value : 6.04551;
    }
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (tm_tielo_1) {
    area : 5.4432;
    cell_leakage_power : 8.24266;
    leakage_power () {
      value : 8.24266;
    }
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
}
