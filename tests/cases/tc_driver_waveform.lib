/* tc_driver_waveform.lib    inverter edge as a normalized driver waveform */
library (tc_driver_waveform) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (driver_waveform_2x5) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.1, 0.3");
    index_2 ("0, 0.25, 0.5, 0.75, 1");
  }
  normalized_driver_waveform (driver_waveform_2x5) {
    driver_waveform_name : "tc_inv_edge";
    index_2 ("0, 0.25, 0.5, 0.75, 1");
    values ( \
      "0, 0.031, 0.052, 0.079, 0.16", \
      "0, 0.09, 0.155, 0.235, 0.48" \
    );
  }
  cell (tc_inv) {
    area : 5.4432;
    driver_waveform_rise : "tc_inv_edge";
    driver_waveform_fall : "tc_inv_edge";
    cell_leakage_power : 3;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
