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
            "0.0107613, 0.0111236, 0.0112514, 0.0113195, 0.0113481", \
            "0.0107025, 0.0110586, 0.0111813, 0.0112474, 0.0112749", \
            "0.0108403, 0.0111644, 0.0112816, 0.0113331, 0.0113593", \
            "0.0113355, 0.0116276, 0.0117334, 0.0117805, 0.0117929", \
            "0.0128468, 0.0130871, 0.0131899, 0.0132254, 0.0132331" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0113193, 0.0116822, 0.0118193, 0.0119015, 0.0119349", \
            "0.0112802, 0.0116419, 0.0117689, 0.0118492, 0.0118815", \
            "0.011391, 0.011715, 0.0118447, 0.0119175, 0.0119443", \
            "0.0118314, 0.0121297, 0.01225, 0.0123126, 0.0123323", \
            "0.0132812, 0.0135275, 0.0136425, 0.0136964, 0.0137077" \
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
            "0.0113193, 0.0116822, 0.0118193, 0.0119015, 0.0119349", \
            "0.0112802, 0.0116419, 0.0117689, 0.0118492, 0.0118815", \
            "0.011391, 0.011715, 0.0118447, 0.0119175, 0.0119443", \
            "0.0118314, 0.0121297, 0.01225, 0.0123126, 0.0123323", \
            "0.0132812, 0.0135275, 0.0136425, 0.0136964, 0.0137077" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0107613, 0.0111236, 0.0112514, 0.0113195, 0.0113481", \
            "0.0107025, 0.0110586, 0.0111813, 0.0112474, 0.0112749", \
            "0.0108403, 0.0111644, 0.0112816, 0.0113331, 0.0113593", \
            "0.0113355, 0.0116276, 0.0117334, 0.0117805, 0.0117929", \
            "0.0128468, 0.0130871, 0.0131899, 0.0132254, 0.0132331" \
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
}
