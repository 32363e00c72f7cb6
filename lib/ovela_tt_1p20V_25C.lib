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
    cell_leakage_power : 363.299;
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
      value : 303.929;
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
            "0.266587, 0.33457, 0.44936, 0.7678, 1.0991", \
            "0.310737, 0.37888, 0.49376, 0.8125, 1.144", \
            "0.375767, 0.44358, 0.55866, 0.8777, 1.2093", \
            "0.419967, 0.48698, 0.60176, 0.9202, 1.2515", \
            "0.465667, 0.53068, 0.64486, 0.9624, 1.2931" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02384, 0.10691, 0.2705, 0.731, 1.2107", \
            "0.02385, 0.107, 0.2705, 0.731, 1.2108", \
            "0.0238, 0.107, 0.2705, 0.731, 1.2107", \
            "0.024, 0.1069, 0.2705, 0.7309, 1.2107", \
            "0.0243, 0.107, 0.2705, 0.7306, 1.2102" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1977, 0.263384, 0.356448, 0.6099, 0.8735", \
            "0.24276, 0.308584, 0.401848, 0.6555, 0.9193", \
            "0.30826, 0.374884, 0.468248, 0.7223, 0.986", \
            "0.35136, 0.418784, 0.511848, 0.7654, 1.029", \
            "0.39546, 0.465684, 0.558248, 0.8111, 1.074" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0228, 0.0856, 0.2024, 0.5426, 0.9002", \
            "0.0229, 0.0857, 0.2025, 0.5433, 0.9002", \
            "0.0238, 0.086, 0.2024, 0.5432, 0.8992", \
            "0.0253, 0.0865, 0.2025, 0.5422, 0.899", \
            "0.0296, 0.0883, 0.2026, 0.5425, 0.899" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0110325, 0.0113799, 0.0114994, 0.0115622, 0.0115877", \
            "0.0110066, 0.0113256, 0.0114348, 0.0114842, 0.0115123", \
            "0.0113835, 0.0114852, 0.0115594, 0.0115871, 0.0116072", \
            "0.0124491, 0.0122153, 0.0120527, 0.0120444, 0.0120471", \
            "0.0153907, 0.0141248, 0.0138246, 0.013525, 0.013505" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0114902, 0.0118562, 0.011995, 0.0120799, 0.0121168", \
            "0.0114511, 0.0118138, 0.0119442, 0.0120295, 0.0120538", \
            "0.0115792, 0.0118878, 0.0120203, 0.0120955, 0.0121246", \
            "0.0120311, 0.0123114, 0.0124254, 0.0124909, 0.012513", \
            "0.0134117, 0.0136989, 0.0138223, 0.0138744, 0.0138875" \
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
            "0.27838, 0.347084, 0.462048, 0.7804, 1.1114", \
            "0.32356, 0.392284, 0.507448, 0.8257, 1.1573", \
            "0.38956, 0.458084, 0.573248, 0.8923, 1.223", \
            "0.43346, 0.501184, 0.616048, 0.9345, 1.266", \
            "0.48046, 0.546084, 0.660248, 0.9779, 1.309" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02359, 0.1063, 0.2695, 0.7299, 1.2096", \
            "0.0236, 0.1063, 0.2695, 0.7299, 1.2096", \
            "0.0236, 0.1062, 0.2696, 0.73, 1.21", \
            "0.0237, 0.1063, 0.2696, 0.7299, 1.209", \
            "0.024, 0.1063, 0.2696, 0.7297, 1.21" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.185547, 0.2523, 0.34536, 0.5991, 0.8628", \
            "0.229567, 0.29648, 0.38976, 0.6437, 0.9076", \
            "0.294067, 0.36168, 0.45516, 0.7094, 0.9735", \
            "0.337367, 0.40588, 0.49906, 0.7527, 1.0165", \
            "0.380067, 0.45168, 0.54416, 0.797, 1.0603" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02219, 0.0854, 0.2019, 0.5424, 0.8994", \
            "0.02227, 0.0854, 0.2019, 0.5425, 0.8995", \
            "0.0233, 0.0857, 0.2018, 0.5424, 0.8995", \
            "0.0248, 0.0862, 0.2017, 0.5416, 0.8988", \
            "0.0288, 0.088, 0.2019, 0.5418, 0.8978" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0114902, 0.0118562, 0.011995, 0.0120799, 0.0121168", \
            "0.0114511, 0.0118138, 0.0119442, 0.0120295, 0.0120538", \
            "0.0115792, 0.0118878, 0.0120203, 0.0120955, 0.0121246", \
            "0.0120311, 0.0123114, 0.0124254, 0.0124909, 0.012513", \
            "0.0134117, 0.0136989, 0.0138223, 0.0138744, 0.0138875" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0110325, 0.0113799, 0.0114994, 0.0115622, 0.0115877", \
            "0.0110066, 0.0113256, 0.0114348, 0.0114842, 0.0115123", \
            "0.0113835, 0.0114852, 0.0115594, 0.0115871, 0.0116072", \
            "0.0124491, 0.0122153, 0.0120527, 0.0120444, 0.0120471", \
            "0.0153907, 0.0141248, 0.0138246, 0.013525, 0.013505" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00388758;
      rise_capacitance : 0.00390223;
      fall_capacitance : 0.00387294;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00702548, 0.00696088, 0.00727627, 0.00827419, 0.0112346" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00820114, 0.00800381, 0.00830835, 0.00842561, 0.00897251" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00651516, 0.00642721, 0.00676879, 0.00780252, 0.0107946" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00803005, 0.0078119, 0.00811377, 0.008476, 0.00906968" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00310553;
      rise_capacitance : 0.00310495;
      fall_capacitance : 0.0031061;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, -0.0170073, 0.171729", \
            "0.289124, 0.192261, 0.261946", \
            "1.5992, 1.33637, 1.28076" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0208821, -0.0170073, 0.171729", \
            "0.136279, 0.0788956, 0.230204", \
            "0.343458, 0.263045, 0.347969" \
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
            "0.0947344, 0.188937, 0.201556", \
            "0.111172, 0.187908, 0.314685", \
            "0.306466, 0.315332, 0.353729" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.123312, 0.217343, 0.309001", \
            "0.403798, 0.447393, 0.50326", \
            "1.70742, 1.58123, 1.55998" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000239289, 0.00021335, 0.00112606, 0.00261466, 0.00581317" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0040752, 0.00410193, 0.00503156, 0.00651476, 0.0097067" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-4.24607e-05, -7.50528e-05, 0.000820202, 0.00228675, 0.00546381" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00447617, 0.00452402, 0.0054343, 0.00690266, 0.0100703" \
          );
        }
      }
    }
  }
  cell (ovela_ddsaff_1) {
    area : 61.6896;
    cell_leakage_power : 459.664;
    leakage_power () {
      value : 432.366;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 468.424;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 486.688;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 451.313;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 441.871;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 458.911;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 477.178;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 460.562;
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
            "0.259347, 0.33346, 0.44902, 0.7671, 1.0976", \
            "0.304527, 0.37936, 0.49532, 0.8137, 1.145", \
            "0.363267, 0.43696, 0.55262, 0.8709, 1.2023", \
            "0.404367, 0.47706, 0.59202, 0.9098, 1.2406", \
            "0.450267, 0.52206, 0.63662, 0.9538, 1.2843" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02558, 0.10765, 0.27, 0.7302, 1.21", \
            "0.02557, 0.10764, 0.27, 0.7301, 1.2098", \
            "0.0256, 0.1078, 0.2701, 0.7301, 1.21", \
            "0.0257, 0.1077, 0.27, 0.7303, 1.21", \
            "0.0259, 0.1078, 0.27, 0.7301, 1.2098" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.17391, 0.242668, 0.337896, 0.5914, 0.8553", \
            "0.21942, 0.288668, 0.383996, 0.638, 0.9018", \
            "0.27532, 0.344268, 0.439196, 0.6929, 0.9572", \
            "0.31482, 0.383868, 0.478296, 0.7311, 0.994", \
            "0.35992, 0.431068, 0.525096, 0.7775, 1.04" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02245, 0.087, 0.2035, 0.5425, 0.8996", \
            "0.0226, 0.0871, 0.2034, 0.5426, 0.8998", \
            "0.0235, 0.0873, 0.2031, 0.5426, 0.8994", \
            "0.0247, 0.0877, 0.2031, 0.542, 0.898", \
            "0.0276, 0.0889, 0.2032, 0.5418, 0.898" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0192684, 0.0196008, 0.0197503, 0.0198283, 0.0198559", \
            "0.0189599, 0.0190476, 0.0191914, 0.0192555, 0.0192857", \
            "0.0194286, 0.019218, 0.0193263, 0.0193821, 0.0194031", \
            "0.0208074, 0.0203557, 0.020147, 0.0202012, 0.020209", \
            "0.0230062, 0.0226519, 0.0224161, 0.022071, 0.0220826" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0197236, 0.0200999, 0.0202497, 0.0203344, 0.0203613", \
            "0.0195173, 0.01983, 0.0199867, 0.0200649, 0.0200634", \
            "0.0199958, 0.0202671, 0.0204135, 0.0204958, 0.0205206", \
            "0.0209067, 0.0211845, 0.0213699, 0.0214635, 0.0214843", \
            "0.0227157, 0.0230385, 0.023199, 0.0233482, 0.0233805" \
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
            "0.26555, 0.340768, 0.456796, 0.7756, 1.1064", \
            "0.31132, 0.386868, 0.503096, 0.8221, 1.1533", \
            "0.36772, 0.442368, 0.558196, 0.8768, 1.2087", \
            "0.40742, 0.480968, 0.596196, 0.9143, 1.246", \
            "0.45382, 0.526368, 0.641196, 0.9587, 1.289" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02534, 0.1071, 0.269, 0.7289, 1.2088", \
            "0.0254, 0.1071, 0.269, 0.729, 1.2089", \
            "0.0254, 0.1073, 0.2692, 0.729, 1.2089", \
            "0.0254, 0.1072, 0.2692, 0.7294, 1.209", \
            "0.0256, 0.1072, 0.2692, 0.7293, 1.209" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.166497, 0.236, 0.33112, 0.5844, 0.8481", \
            "0.211477, 0.28179, 0.37722, 0.6311, 0.895", \
            "0.269767, 0.33966, 0.43472, 0.6882, 0.9522", \
            "0.310667, 0.38076, 0.47522, 0.7279, 0.9909", \
            "0.355267, 0.42756, 0.52162, 0.7739, 1.0368" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02202, 0.08678, 0.2028, 0.542, 0.8991", \
            "0.02217, 0.08681, 0.2027, 0.5415, 0.899", \
            "0.023, 0.0869, 0.2024, 0.5416, 0.8988", \
            "0.0242, 0.0874, 0.2024, 0.5409, 0.8982", \
            "0.0271, 0.0886, 0.2025, 0.5409, 0.8973" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0197236, 0.0200999, 0.0202497, 0.0203344, 0.0203613", \
            "0.0195173, 0.01983, 0.0199867, 0.0200649, 0.0200634", \
            "0.0199958, 0.0202671, 0.0204135, 0.0204958, 0.0205206", \
            "0.0209067, 0.0211845, 0.0213699, 0.0214635, 0.0214843", \
            "0.0227157, 0.0230385, 0.023199, 0.0233482, 0.0233805" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0192684, 0.0196008, 0.0197503, 0.0198283, 0.0198559", \
            "0.0189599, 0.0190476, 0.0191914, 0.0192555, 0.0192857", \
            "0.0194286, 0.019218, 0.0193263, 0.0193821, 0.0194031", \
            "0.0208074, 0.0203557, 0.020147, 0.0202012, 0.020209", \
            "0.0230062, 0.0226519, 0.0224161, 0.022071, 0.0220826" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0100354;
      rise_capacitance : 0.0100338;
      fall_capacitance : 0.010037;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.003798, -0.0038509, -0.00386913, -0.00387775, -0.00388603" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0037944, 0.0038556, 0.00354577, 0.00266654, 0.00222586" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00393446, -0.00401718, -0.00404058, -0.00404925, -0.00405723" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0040203, 0.00409415, 0.0037694, 0.00284028, 0.00237267" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00565658;
      rise_capacitance : 0.00564819;
      fall_capacitance : 0.00566496;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.308437, 0.459863, 0.853854", \
            "0.402425, 0.557975, 0.983479", \
            "0.559669, 0.737609, 1.12648" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.312365, 0.443902, 0.831958", \
            "0.402425, 0.534726, 0.899215", \
            "0.640391, 0.737609, 1.05139" \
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
            "0.0975683, 0.184445, 0.298849", \
            "0.0128977, 0.104104, 0.196696", \
            "0.0966031, 0.217363, 0.225297" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0349081, 0.134142, 0.256156", \
            "-0.0670708, 0.0305055, 0.147522", \
            "-0.170771, -0.049174, 0.075099" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0122178, 0.0120211, 0.0126862, 0.0138884, 0.0165284" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.011061, 0.0109683, 0.0116896, 0.0129181, 0.0156361" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000413537, -0.000534589, 0.000193148, 0.00141284, 0.00409342" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00568408, 0.00560453, 0.00632933, 0.00755702, 0.010238" \
          );
        }
      }
    }
  }
}
