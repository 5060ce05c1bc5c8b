library (tidy_margins_case) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (tm_decap_4) {
    area : 7.2576;
    cell_leakage_power : 460.86;
    is_decap_cell : true;
    leakage_power () {
      value : 460.86;
    }
  }
}
