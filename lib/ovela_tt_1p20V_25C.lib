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
    area : 58.0608;
    cell_leakage_power : 455.464;
    leakage_power () {
      value : 429.27;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 450.324;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 480.35;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 462.081;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 438.771;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 440.813;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 470.845;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 471.261;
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
            "0.289263, 0.3655, 0.48186, 0.8005, 1.1319", \
            "0.330473, 0.40633, 0.52266, 0.8416, 1.1731", \
            "0.377383, 0.45203, 0.56826, 0.8871, 1.2185", \
            "0.400983, 0.47473, 0.59026, 0.9085, 1.2395", \
            "0.412583, 0.48503, 0.59996, 0.9175, 1.2481" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02614, 0.10787, 0.2701, 0.73, 1.2098", \
            "0.0262, 0.1078, 0.2701, 0.73, 1.2096", \
            "0.0262, 0.108, 0.2702, 0.73, 1.2098", \
            "0.0263, 0.108, 0.2703, 0.7302, 1.2099", \
            "0.0264, 0.108, 0.2702, 0.73, 1.2096" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.18192, 0.250454, 0.345188, 0.5989, 0.8626", \
            "0.22261, 0.290954, 0.385788, 0.6398, 0.904", \
            "0.26861, 0.336854, 0.431388, 0.6852, 0.9495", \
            "0.29191, 0.360254, 0.454488, 0.7077, 0.971", \
            "0.30131, 0.371354, 0.464988, 0.7177, 0.981" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02255, 0.0861, 0.203, 0.5426, 0.8996", \
            "0.0227, 0.0862, 0.203, 0.5427, 0.8989", \
            "0.0235, 0.0864, 0.2026, 0.5426, 0.8997", \
            "0.0246, 0.0867, 0.2027, 0.5418, 0.899", \
            "0.0271, 0.0878, 0.203, 0.5417, 0.898" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0201722, 0.0205229, 0.0206615, 0.0207403, 0.0207868", \
            "0.0200717, 0.0203642, 0.0205067, 0.0205742, 0.0205979", \
            "0.0204554, 0.0206118, 0.02074, 0.0208074, 0.0208283", \
            "0.0215329, 0.0214794, 0.021401, 0.0214668, 0.0214841", \
            "0.0231025, 0.0231095, 0.0229896, 0.0227704, 0.0227916" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0195112, 0.0198751, 0.0200291, 0.0201164, 0.020141", \
            "0.0193655, 0.0197026, 0.0198718, 0.019939, 0.0199837", \
            "0.0196184, 0.0199454, 0.0201097, 0.0201976, 0.0202249", \
            "0.0197676, 0.0205541, 0.0207634, 0.0208705, 0.0208983", \
            "0.0207767, 0.0217223, 0.0219886, 0.0221638, 0.0222053" \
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
            "0.27971, 0.357054, 0.473488, 0.7923, 1.1232", \
            "0.32091, 0.397954, 0.514488, 0.8336, 1.1651", \
            "0.36751, 0.443754, 0.559888, 0.8789, 1.2104", \
            "0.39051, 0.465854, 0.581688, 0.9001, 1.231", \
            "0.39981, 0.474154, 0.589288, 0.9071, 1.238" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02642, 0.1077, 0.2692, 0.7289, 1.2088", \
            "0.0265, 0.1076, 0.2693, 0.729, 1.209", \
            "0.0264, 0.1078, 0.2693, 0.7289, 1.2086", \
            "0.0265, 0.1077, 0.2694, 0.7292, 1.209", \
            "0.0267, 0.1078, 0.2694, 0.7292, 1.208" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.192923, 0.26432, 0.35966, 0.6136, 0.8779", \
            "0.233673, 0.30483, 0.40026, 0.6544, 0.9187", \
            "0.280183, 0.35073, 0.44586, 0.6997, 0.964", \
            "0.304083, 0.37473, 0.46926, 0.7225, 0.9859", \
            "0.315583, 0.38773, 0.48176, 0.7344, 0.9975" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02295, 0.08658, 0.2026, 0.5417, 0.8984", \
            "0.02312, 0.0866, 0.2023, 0.5417, 0.8988", \
            "0.0239, 0.0869, 0.2023, 0.5418, 0.8989", \
            "0.0248, 0.0873, 0.2025, 0.5412, 0.8986", \
            "0.0273, 0.0882, 0.2023, 0.5411, 0.8973" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0195112, 0.0198751, 0.0200291, 0.0201164, 0.020141", \
            "0.0193655, 0.0197026, 0.0198718, 0.019939, 0.0199837", \
            "0.0196184, 0.0199454, 0.0201097, 0.0201976, 0.0202249", \
            "0.0197676, 0.0205541, 0.0207634, 0.0208705, 0.0208983", \
            "0.0207767, 0.0217223, 0.0219886, 0.0221638, 0.0222053" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0201722, 0.0205229, 0.0206615, 0.0207403, 0.0207868", \
            "0.0200717, 0.0203642, 0.0205067, 0.0205742, 0.0205979", \
            "0.0204554, 0.0206118, 0.02074, 0.0208074, 0.0208283", \
            "0.0215329, 0.0214794, 0.021401, 0.0214668, 0.0214841", \
            "0.0231025, 0.0231095, 0.0229896, 0.0227704, 0.0227916" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00625218;
      rise_capacitance : 0.00625231;
      fall_capacitance : 0.00625204;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0030206, -0.00305085, -0.00306323, -0.0030678, -0.00307054" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00302269, 0.00305039, 0.00291336, 0.00216814, 0.00179552" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00292744, -0.00296162, -0.00297831, -0.00298314, -0.00298764" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00301917, 0.00303919, 0.00290573, 0.00216411, 0.00179388" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00587705;
      rise_capacitance : 0.00586483;
      fall_capacitance : 0.00588927;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.328765, 0.50603, 1.04462", \
            "0.440026, 0.613045, 1.15017", \
            "0.609365, 0.774319, 1.31277" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.29744, 0.469549, 1.0011", \
            "0.386614, 0.553893, 1.08371", \
            "0.568697, 0.700102, 1.21492" \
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
            "0.100078, 0.176336, 0.21763", \
            "0.036997, 0.120411, 0.150022", \
            "0.122468, 0.257434, 0.227797" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0667187, 0.140808, 0.174104", \
            "-0.017601, 0.0481646, 0.100015", \
            "-0.0870521, 0, 0" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00903723, 0.00880204, 0.00951629, 0.0107203, 0.0133465" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0145128, 0.0144408, 0.0151403, 0.0163432, 0.0190312" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00110952, -0.00119282, -0.000469451, 0.000755915, 0.00342428" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00683933, 0.00677444, 0.00750758, 0.00871546, 0.0113862" \
          );
        }
      }
    }
  }
}
