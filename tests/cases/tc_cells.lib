/* tc_cells.lib    small library with timing arcs for the Verilog writer */
library (tc_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.2");
    index_2 ("0.004, 0.02, 0.08");
  }
  cell (tc_nand2) {
    area : 5.4432;
    cell_leakage_power : 3;
    leakage_power () {
      value : 2;
      when : "A&B";
    }
    leakage_power () {
      value : 4;
      when : "!A&!B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x3) {
          values ("0.010, 0.020, 0.030", "0.040, 0.250, 0.060");
        }
        cell_fall (delay_2x3) {
          values ("0.011, 0.021, 0.031", "0.041, 0.100, 0.061");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x3) {
          values ("0.010, 0.020, 0.030", "0.040, 0.150, 0.060");
        }
        cell_fall (delay_2x3) {
          values ("0.011, 0.021, 0.031", "0.041, 0.200, 0.061");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.04, 0.2");
          index_2 ("0.004, 0.02, 0.08");
          values ("0.010, 0.020, 0.030", "0.040, 0.120, 0.060");
        }
        cell_fall (delay_2x3) {
          values ("0.011, 0.021, 0.031", "0.041, 0.110, 0.061");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
  }
  cell (tc_ao21) {
    area : 7.2576;
    pin (X) {
      direction : output;
      function : "(A&B)|C";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
  }
  cell (tc_tie1) {
    area : 5.4432;
    pin (H) {
      direction : output;
      function : "1";
    }
  }
  cell (tc_gap) {
    area : 1.8144;
  }
}
