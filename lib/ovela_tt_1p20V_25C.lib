/* ovela_tt_1p20V_25C: written by char/char.tcl from ngspice runs on the netlists of signoff extract (make liberty) */

library (ovela_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ovela_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ovela_tt_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  cell (ovela_saff_1) {
    area : 39.9168;
    cell_leakage_power : 363.298;
    leakage_power () {
      value : 418.904;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 414.693;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 315.669;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 303.929;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 414.693;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 418.904;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 303.928;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 315.669;
      when : "!CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.266337, 0.33433, 0.44916, 0.7673, 1.0988", \
            "0.310367, 0.37848, 0.49346, 0.812, 1.1437", \
            "0.375267, 0.44308, 0.55816, 0.8773, 1.2089", \
            "0.419467, 0.48648, 0.60126, 0.9197, 1.251", \
            "0.465167, 0.53028, 0.64436, 0.9619, 1.2927" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02384, 0.10691, 0.2705, 0.7309, 1.2107", \
            "0.02383, 0.1069, 0.2705, 0.7309, 1.2108", \
            "0.0238, 0.107, 0.2706, 0.731, 1.2108", \
            "0.024, 0.107, 0.2705, 0.7309, 1.2107", \
            "0.0243, 0.107, 0.2705, 0.7307, 1.2102" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.19782, 0.263484, 0.356548, 0.6101, 0.8737", \
            "0.24266, 0.308484, 0.401748, 0.6554, 0.9192", \
            "0.30796, 0.374484, 0.467848, 0.7219, 0.986", \
            "0.35096, 0.418384, 0.511448, 0.765, 1.029", \
            "0.39506, 0.465384, 0.557848, 0.8107, 1.074" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02282, 0.0856, 0.2026, 0.5433, 0.9002", \
            "0.0229, 0.0857, 0.2027, 0.5433, 0.9002", \
            "0.0238, 0.0861, 0.2024, 0.5432, 0.8996", \
            "0.0253, 0.0865, 0.2026, 0.5423, 0.9", \
            "0.0295, 0.0882, 0.2027, 0.5425, 0.898" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0107664, 0.0111382, 0.011262, 0.0113261, 0.0113541", \
            "0.0107101, 0.0110709, 0.011188, 0.011254, 0.0112821", \
            "0.0108484, 0.0111725, 0.0112899, 0.0113421, 0.0113665", \
            "0.0113454, 0.011641, 0.0117452, 0.0117919, 0.0118049", \
            "0.0128596, 0.0131045, 0.0132052, 0.0132416, 0.0132487" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0113328, 0.0116959, 0.0118326, 0.0119147, 0.0119481", \
            "0.0112934, 0.0116425, 0.0117823, 0.0118624, 0.0118947", \
            "0.0114007, 0.0117295, 0.0118588, 0.0119313, 0.0119581", \
            "0.0118489, 0.0121463, 0.0122665, 0.0123288, 0.0123479", \
            "0.0133014, 0.0135472, 0.0136629, 0.013715, 0.0137287" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.27851, 0.347184, 0.462148, 0.7802, 1.1116", \
            "0.32346, 0.392184, 0.507348, 0.8256, 1.1572", \
            "0.38926, 0.457684, 0.572848, 0.892, 1.224", \
            "0.43306, 0.500784, 0.615648, 0.9341, 1.266", \
            "0.48006, 0.545784, 0.659948, 0.9775, 1.308" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02358, 0.1063, 0.2695, 0.73, 1.2096", \
            "0.0236, 0.1063, 0.2696, 0.7299, 1.2097", \
            "0.0236, 0.1063, 0.2695, 0.73, 1.21", \
            "0.0237, 0.1063, 0.2696, 0.7299, 1.21", \
            "0.024, 0.1063, 0.2695, 0.7296, 1.209" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.185307, 0.25206, 0.34516, 0.5985, 0.8625", \
            "0.229187, 0.29618, 0.38936, 0.643, 0.9073", \
            "0.293567, 0.36118, 0.45466, 0.7089, 0.9733", \
            "0.336867, 0.40548, 0.49856, 0.7522, 1.016", \
            "0.379667, 0.45128, 0.54376, 0.7966, 1.0599" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02219, 0.0854, 0.2019, 0.5427, 0.8996", \
            "0.02227, 0.0854, 0.2019, 0.5427, 0.8993", \
            "0.0233, 0.0857, 0.2017, 0.5422, 0.8991", \
            "0.0248, 0.0863, 0.2017, 0.5417, 0.8988", \
            "0.0289, 0.088, 0.2018, 0.5417, 0.8978" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0113328, 0.0116959, 0.0118326, 0.0119147, 0.0119481", \
            "0.0112934, 0.0116425, 0.0117823, 0.0118624, 0.0118947", \
            "0.0114007, 0.0117295, 0.0118588, 0.0119313, 0.0119581", \
            "0.0118489, 0.0121463, 0.0122665, 0.0123288, 0.0123479", \
            "0.0133014, 0.0135472, 0.0136629, 0.013715, 0.0137287" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0107664, 0.0111382, 0.011262, 0.0113261, 0.0113541", \
            "0.0107101, 0.0110709, 0.011188, 0.011254, 0.0112821", \
            "0.0108484, 0.0111725, 0.0112899, 0.0113421, 0.0113665", \
            "0.0113454, 0.011641, 0.0117452, 0.0117919, 0.0118049", \
            "0.0128596, 0.0131045, 0.0132052, 0.0132416, 0.0132487" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00383227;
      rise_capacitance : 0.00384653;
      fall_capacitance : 0.00381801;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00705029, 0.00698614, 0.00730756, 0.00831248, 0.0112801" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0081351, 0.00794407, 0.00825879, 0.0083931, 0.0089514" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00652763, 0.00644413, 0.00678739, 0.00782678, 0.0108251" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00796743, 0.00775572, 0.00807038, 0.00844901, 0.009056" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00310272;
      rise_capacitance : 0.00310092;
      fall_capacitance : 0.00310453;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, 0, 0.171729", \
            "0.289124, 0.187908, 0.296481", \
            "1.58849, 1.33417, 1.28076" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0210521, 0, 0.171729", \
            "0.136058, 0.0704656, 0.197654", \
            "0.343458, 0.247068, 0.376693" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0947344, 0.18708, 0.214661", \
            "0.119051, 0.187908, 0.296481", \
            "0.343458, 0.296481, 0.376693" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.115786, 0.221095, 0.300526", \
            "0.408175, 0.446282, 0.494135", \
            "1.76022, 1.58123, 1.58211" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000245366, 0.000218898, 0.00113117, 0.00261693, 0.005818" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00406659, 0.00409416, 0.00502435, 0.00650742, 0.00970051" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-3.8048e-05, -6.49806e-05, 0.00082468, 0.00229023, 0.00546826" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00446434, 0.00451676, 0.0054272, 0.00689561, 0.0100632" \
          );
        }
      }
    }
  }
}
