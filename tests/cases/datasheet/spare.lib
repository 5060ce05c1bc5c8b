/* spare.lib    the kit NAND3 and NOR3 from the characteriser, renamed, tables cut to 3 by 5 */
library (tidy_margins_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tidy_margins_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tidy_margins_typ_1p20V_25C;
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.1, 0.17");
    index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
  }
  power_lut_template (energy_3x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.1, 0.17");
    index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
  }
  cell (tm_nand3_1) {
    area : 9.072;
    cell_leakage_power : 55.8396;
    leakage_power () {
      value : 57.7294;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 41.1213;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 37.2951;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 37.4812;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 40.7997;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 35.2711;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 34.9214;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 162.098;
      when : "A&B&C";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0510381, 0.0624066, 0.0847935, 0.129113, 0.233615", \
            "0.0651554, 0.0792915, 0.102023, 0.146423, 0.251142", \
            "0.0830649, 0.102514, 0.131598, 0.17679, 0.281678" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.075248, 0.0996517, 0.147919, 0.24354, 0.469366", \
            "0.0896608, 0.113798, 0.161951, 0.257663, 0.483749", \
            "0.112322, 0.139583, 0.187317, 0.282803, 0.508979" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0339413, 0.047451, 0.0780526, 0.14199, 0.293909", \
            "0.043747, 0.0544993, 0.0809423, 0.142032, 0.293837", \
            "0.0606491, 0.0723547, 0.0936292, 0.146681, 0.293907" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0606701, 0.0919838, 0.15489, 0.280671, 0.579343", \
            "0.0655041, 0.09345, 0.15487, 0.28064, 0.579342", \
            "0.0799293, 0.103494, 0.158184, 0.280682, 0.579363" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0537888, 0.0651722, 0.0875669, 0.131862, 0.236393", \
            "0.069107, 0.0823335, 0.104849, 0.149242, 0.253964", \
            "0.0888849, 0.107013, 0.134834, 0.179679, 0.284553" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.082547, 0.106823, 0.154896, 0.250344, 0.47615", \
            "0.0959078, 0.120166, 0.168299, 0.263897, 0.4899", \
            "0.117103, 0.143785, 0.191977, 0.287678, 0.513892" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0360676, 0.050157, 0.0810928, 0.145136, 0.297174", \
            "0.0448669, 0.0564735, 0.0836221, 0.145108, 0.297131", \
            "0.0618948, 0.0734935, 0.0955882, 0.149346, 0.297077" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0605402, 0.0919734, 0.154888, 0.280659, 0.579368", \
            "0.0632336, 0.092692, 0.154893, 0.280665, 0.579382", \
            "0.0731168, 0.0994196, 0.157107, 0.280668, 0.579388" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0552421, 0.066751, 0.0893104, 0.133775, 0.23847", \
            "0.0714056, 0.0841099, 0.106697, 0.151213, 0.256088", \
            "0.0927029, 0.110025, 0.136988, 0.18178, 0.286742" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0847973, 0.108972, 0.156936, 0.252315, 0.478298", \
            "0.0970315, 0.12118, 0.169184, 0.264668, 0.490687", \
            "0.116039, 0.141846, 0.189887, 0.285441, 0.51155" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0381916, 0.0526444, 0.083864, 0.147976, 0.300089", \
            "0.0462198, 0.0584002, 0.0860964, 0.147992, 0.300105", \
            "0.0631177, 0.0746281, 0.0974904, 0.151951, 0.300091" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0605252, 0.0919853, 0.154886, 0.280676, 0.579381", \
            "0.0620381, 0.0923629, 0.154898, 0.280654, 0.57938", \
            "0.0686584, 0.0969691, 0.156508, 0.280646, 0.579385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0053852, 0.00549437, 0.00561192, 0.00570596, 0.00569915", \
            "0.00532743, 0.0054243, 0.00552867, 0.00565117, 0.00569173", \
            "0.00535818, 0.00538753, 0.0054836, 0.00556337, 0.0056432" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.00049194, 0.000573905, 0.000674096, 0.000756331, 0.000833216", \
            "0.000437986, 0.000499459, 0.000599224, 0.000696494, 0.000791054", \
            "0.000472259, 0.000496145, 0.000547064, 0.0006482, 0.000759805" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.00651191, 0.00659487, 0.00668658, 0.00676564, 0.00675646", \
            "0.00646251, 0.00654494, 0.00662515, 0.00672738, 0.00675866", \
            "0.00649599, 0.00652215, 0.00660535, 0.00666331, 0.00672561" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.00063736, 0.000698407, 0.000769902, 0.000824513, 0.000880684", \
            "0.000562203, 0.0006206, 0.000704222, 0.000778457, 0.000845919", \
            "0.00052002, 0.000567541, 0.000631412, 0.000726728, 0.000820402" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0074976, 0.00756241, 0.00763604, 0.00770556, 0.00769957", \
            "0.00747484, 0.00754368, 0.00760403, 0.0076885, 0.00771342", \
            "0.00752758, 0.00754941, 0.00761829, 0.00765564, 0.00770077" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.000642526, 0.000690634, 0.000748113, 0.000791973, 0.000835234", \
            "0.000577095, 0.000624603, 0.000692449, 0.000749927, 0.000809369", \
            "0.00053092, 0.00057376, 0.000627815, 0.000709123, 0.000787054" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00328414;
      rise_capacitance : 0.00328411;
      fall_capacitance : 0.00328417;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00317849;
      rise_capacitance : 0.00320635;
      fall_capacitance : 0.00315062;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00297423;
      rise_capacitance : 0.00300559;
      fall_capacitance : 0.00294286;
    }
  }
  cell (tm_nor3_1) {
    area : 9.072;
    cell_leakage_power : 48.1637;
    leakage_power () {
      value : 115.463;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 90.6359;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 63.5632;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 32.246;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 44.2849;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 17.6698;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 13.3556;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 8.09152;
      when : "A&B&C";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A|B|C)";
      max_capacitance : 0.196463;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.109988, 0.145489, 0.216028, 0.356339, 0.688516", \
            "0.120674, 0.156069, 0.226556, 0.36693, 0.699163", \
            "0.13764, 0.173254, 0.243622, 0.383954, 0.716311" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0495433, 0.0583815, 0.075753, 0.109838, 0.189747", \
            "0.0652775, 0.0763041, 0.0940461, 0.128131, 0.208191", \
            "0.0862836, 0.101456, 0.12478, 0.160225, 0.240312" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0915906, 0.139691, 0.235834, 0.428089, 0.884629", \
            "0.0920172, 0.139694, 0.235842, 0.428094, 0.884634", \
            "0.0972391, 0.14259, 0.236025, 0.428088, 0.884639" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0290448, 0.0387138, 0.0600844, 0.105555, 0.213607", \
            "0.0379006, 0.0454403, 0.0636417, 0.105853, 0.213683", \
            "0.0532367, 0.0619545, 0.076634, 0.112151, 0.213685" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.106587, 0.142191, 0.212857, 0.353249, 0.685285", \
            "0.118167, 0.15366, 0.224281, 0.364786, 0.697067", \
            "0.138097, 0.173986, 0.244502, 0.384987, 0.717466" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0487268, 0.0575195, 0.0746226, 0.108389, 0.188005", \
            "0.0635795, 0.0749725, 0.0928476, 0.12666, 0.206439", \
            "0.0831748, 0.0989977, 0.122989, 0.158707, 0.238539" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0915913, 0.139693, 0.235846, 0.428089, 0.884631", \
            "0.0926776, 0.139718, 0.235844, 0.428082, 0.884623", \
            "0.10088, 0.144215, 0.236064, 0.428095, 0.884637" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0272858, 0.0366489, 0.0577815, 0.103045, 0.211217", \
            "0.0364165, 0.0437918, 0.0615752, 0.103496, 0.211268", \
            "0.0516409, 0.0605248, 0.0750905, 0.11003, 0.211278" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0934117, 0.129084, 0.199923, 0.340511, 0.672583", \
            "0.106504, 0.141791, 0.212333, 0.352912, 0.68529", \
            "0.129793, 0.165376, 0.235265, 0.375397, 0.707747" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0460165, 0.0550359, 0.072033, 0.105722, 0.185229", \
            "0.0596628, 0.0718833, 0.0902417, 0.123984, 0.203662", \
            "0.077405, 0.0944966, 0.119669, 0.155993, 0.235763" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0914957, 0.139694, 0.235845, 0.42809, 0.884631", \
            "0.0943103, 0.139708, 0.235844, 0.42809, 0.884637", \
            "0.106559, 0.146817, 0.23642, 0.428086, 0.884587" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0258187, 0.034629, 0.0553178, 0.100537, 0.208628", \
            "0.0353912, 0.0424943, 0.0595553, 0.101033, 0.20864", \
            "0.0504735, 0.0594528, 0.0738357, 0.108017, 0.208678" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.00841487, 0.00847222, 0.00854363, 0.00864825, 0.00861993", \
            "0.00837245, 0.00842347, 0.00847601, 0.00855999, 0.00865172", \
            "0.00834356, 0.00836629, 0.00842838, 0.00847689, 0.0085536" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.000324096, 0.000359479, 0.000403263, 0.000439718, 0.000477533", \
            "0.000279144, 0.000320666, 0.000372982, 0.000419701, 0.000465278", \
            "0.000290768, 0.000325181, 0.000360911, 0.000411137, 0.0004566" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.0072292, 0.00729575, 0.00737431, 0.00745082, 0.00748698", \
            "0.00717859, 0.00723486, 0.00730249, 0.00739313, 0.00747505", \
            "0.00714803, 0.00717847, 0.00724167, 0.00731352, 0.00741399" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "8.94153e-05, 0.000152005, 0.000221747, 0.000280834, 0.00032244", \
            "2.14461e-05, 9.1262e-05, 0.000171078, 0.000247695, 0.000308831", \
            "1.22597e-05, 6.47099e-05, 0.000135114, 0.000209231, 0.000278201" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "0.00579255, 0.005865, 0.0059594, 0.00605566, 0.00610772", \
            "0.00577626, 0.00582056, 0.00589088, 0.00598855, 0.00608154", \
            "0.00584125, 0.00583879, 0.00586949, 0.00592989, 0.00602404" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.06, 0.1, 0.17");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.07");
          values ( \
            "-0.000188376, -9.55573e-05, 2.52748e-07, 7.31781e-05, 0.00012373", \
            "-0.00025292, -0.000161527, -5.71017e-05, 3.75794e-05, 0.000108055", \
            "-0.000257394, -0.000195693, -0.000104316, -8.00129e-06, 7.90922e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00302823;
      rise_capacitance : 0.00299823;
      fall_capacitance : 0.00305822;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00321943;
      rise_capacitance : 0.00319244;
      fall_capacitance : 0.00324643;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00315497;
      rise_capacitance : 0.00315486;
      fall_capacitance : 0.00315507;
    }
  }
}
