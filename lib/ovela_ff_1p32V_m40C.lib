/* ovela_ff_1p32V_m40C: written by char/char.tcl from ngspice runs on the netlists of signoff extract (make liberty) */

library (ovela_ff_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ovela_ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ovela_ff_1p32V_m40C;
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
    cell_leakage_power : 714.142;
    leakage_power () {
      value : 919.426;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 825.766;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 548.623;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 562.753;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 825.766;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 919.425;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 562.755;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 548.623;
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
            "0.17647, 0.2213, 0.29445, 0.4965, 0.7066", \
            "0.20527, 0.25013, 0.32342, 0.5257, 0.736", \
            "0.23484, 0.27896, 0.35202, 0.5537, 0.7641", \
            "0.2497, 0.29296, 0.36562, 0.5669, 0.7766", \
            "0.2486, 0.29046, 0.36282, 0.5639, 0.7735" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01625, 0.06942, 0.17376, 0.4688, 0.7763", \
            "0.01626, 0.06943, 0.1737, 0.4687, 0.7763", \
            "0.01633, 0.0694, 0.1738, 0.4687, 0.7761", \
            "0.0164, 0.0694, 0.1737, 0.4686, 0.7761", \
            "0.0168, 0.0695, 0.1737, 0.4685, 0.776" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.13133, 0.175028, 0.237116, 0.4061, 0.5822", \
            "0.16074, 0.204628, 0.266816, 0.436, 0.6119", \
            "0.18922, 0.233528, 0.295516, 0.4644, 0.6401", \
            "0.20332, 0.248928, 0.310616, 0.4791, 0.6546", \
            "0.20182, 0.250428, 0.311916, 0.4803, 0.6556" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01533, 0.058, 0.1384, 0.3724, 0.6167", \
            "0.01548, 0.0581, 0.1384, 0.3723, 0.6167", \
            "0.0166, 0.0585, 0.1385, 0.3717, 0.6167", \
            "0.0185, 0.0592, 0.1386, 0.3714, 0.6155", \
            "0.0219, 0.061, 0.1386, 0.3716, 0.6156" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013701, 0.0140458, 0.0141837, 0.0142576, 0.0142864", \
            "0.0137566, 0.0140363, 0.0141743, 0.0142236, 0.0142527", \
            "0.0155075, 0.0152852, 0.0152501, 0.0152531, 0.0152594", \
            "0.0193851, 0.0182778, 0.0179176, 0.0177041, 0.0176875", \
            "0.0287596, 0.0258019, 0.024226, 0.0235448, 0.0234151" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0143288, 0.0146941, 0.0148615, 0.0149619, 0.0150012", \
            "0.0143374, 0.0146838, 0.0148544, 0.0149425, 0.0149552", \
            "0.0153926, 0.0156742, 0.0157892, 0.0158608, 0.0158767", \
            "0.0179146, 0.0180289, 0.0181605, 0.0182107, 0.0182247", \
            "0.0236173, 0.0237622, 0.0238005, 0.0238599, 0.0238741" \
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
            "0.18403, 0.229428, 0.302616, 0.5046, 0.7145", \
            "0.2135, 0.258928, 0.332316, 0.5344, 0.7446", \
            "0.24232, 0.287028, 0.360116, 0.5619, 0.7721", \
            "0.25752, 0.301228, 0.373916, 0.5753, 0.7849", \
            "0.25852, 0.300728, 0.373116, 0.5743, 0.7838" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01605, 0.069, 0.1731, 0.4679, 0.7756", \
            "0.01605, 0.069, 0.1731, 0.468, 0.7756", \
            "0.0161, 0.0691, 0.1731, 0.4681, 0.7754", \
            "0.0162, 0.0691, 0.173, 0.4678, 0.7757", \
            "0.0165, 0.0691, 0.1731, 0.4678, 0.7752" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12353, 0.16786, 0.22999, 0.3989, 0.5748", \
            "0.15223, 0.19675, 0.25902, 0.4283, 0.6043", \
            "0.18141, 0.22636, 0.28842, 0.4573, 0.6331", \
            "0.1953, 0.24166, 0.30332, 0.4718, 0.6473", \
            "0.1917, 0.24106, 0.30252, 0.4709, 0.6463" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01488, 0.05782, 0.13819, 0.3717, 0.6163", \
            "0.01506, 0.05787, 0.1381, 0.3719, 0.6168", \
            "0.01613, 0.0583, 0.1379, 0.3711, 0.6167", \
            "0.018, 0.0591, 0.1381, 0.3711, 0.6151", \
            "0.0212, 0.0608, 0.1382, 0.3711, 0.6151" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0143288, 0.0146941, 0.0148615, 0.0149619, 0.0150012", \
            "0.0143374, 0.0146838, 0.0148544, 0.0149425, 0.0149552", \
            "0.0153926, 0.0156742, 0.0157892, 0.0158608, 0.0158767", \
            "0.0179146, 0.0180289, 0.0181605, 0.0182107, 0.0182247", \
            "0.0236173, 0.0237622, 0.0238005, 0.0238599, 0.0238741" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013701, 0.0140458, 0.0141837, 0.0142576, 0.0142864", \
            "0.0137566, 0.0140363, 0.0141743, 0.0142236, 0.0142527", \
            "0.0155075, 0.0152852, 0.0152501, 0.0152531, 0.0152594", \
            "0.0193851, 0.0182778, 0.0179176, 0.0177041, 0.0176875", \
            "0.0287596, 0.0258019, 0.024226, 0.0235448, 0.0234151" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00406781;
      rise_capacitance : 0.00408389;
      fall_capacitance : 0.00405173;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00880087, 0.00885094, 0.0110783, 0.0159139, 0.026965" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00997288, 0.0101576, 0.0121796, 0.0145661, 0.0190365" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00808256, 0.00811235, 0.0104118, 0.0152894, 0.0263848" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00985587, 0.0100211, 0.0121339, 0.0147823, 0.019097" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00320156;
      rise_capacitance : 0.00320077;
      fall_capacitance : 0.00320234;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, 0.0216314, 0.207303", \
            "0.300034, 0.217373, 0.368392", \
            "1.50757, 1.26467, 1.56704" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0119108, 0.0312772, 0.24318", \
            "0.102501, 0.0888612, 0.277415", \
            "0.276974, 0.255582, 0.395632" \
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
            "0.0572917, 0.109142, 0.112748", \
            "0.0845715, 0.124091, 0.14344", \
            "0.309007, 0.241755, 0.237006" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0861563, 0.13806, 0.152699", \
            "0.359619, 0.370681, 0.368392", \
            "1.54642, 1.42825, 1.55162" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000139226, 0.000700311, 0.00399398, 0.00880849, 0.018704" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00493868, 0.00562278, 0.00895597, 0.0137852, 0.0236725" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000199801, 0.000338457, 0.00357007, 0.00834459, 0.0182178" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00549583, 0.00618752, 0.00948809, 0.0142904, 0.0241691" \
          );
        }
      }
    }
  }
  cell (ovela_ddsaff_1) {
    area : 61.6896;
    cell_leakage_power : 866.93;
    leakage_power () {
      value : 836.222;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 819.988;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 902.218;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 909.695;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 795.555;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 860.59;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 942.829;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 868.343;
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
            "0.173993, 0.2233, 0.29702, 0.4988, 0.7086", \
            "0.202543, 0.25189, 0.32582, 0.528, 0.7381", \
            "0.227023, 0.27526, 0.34872, 0.5503, 0.7604", \
            "0.237633, 0.28526, 0.35852, 0.5598, 0.7695", \
            "0.229033, 0.27616, 0.34932, 0.5508, 0.7604" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01745, 0.07027, 0.17352, 0.4681, 0.7756", \
            "0.01747, 0.0703, 0.1735, 0.4682, 0.7758", \
            "0.01753, 0.0703, 0.1736, 0.4682, 0.7756", \
            "0.0176, 0.0704, 0.1736, 0.4683, 0.7757", \
            "0.0177, 0.0704, 0.1737, 0.4684, 0.7755" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.11719, 0.162928, 0.226316, 0.3956, 0.5716", \
            "0.1452, 0.191128, 0.254516, 0.4238, 0.6001", \
            "0.16772, 0.213528, 0.276316, 0.445, 0.6205", \
            "0.17812, 0.224828, 0.287516, 0.4559, 0.6313", \
            "0.16882, 0.217928, 0.280616, 0.4491, 0.6244" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152, 0.05884, 0.1391, 0.3718, 0.6167", \
            "0.01543, 0.059, 0.1391, 0.372, 0.6168", \
            "0.0162, 0.0593, 0.1391, 0.3713, 0.6165", \
            "0.0177, 0.0599, 0.1391, 0.3712, 0.6152", \
            "0.0202, 0.0612, 0.1392, 0.3712, 0.6153" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0236405, 0.0239281, 0.0241086, 0.0241833, 0.0242163", \
            "0.0233932, 0.0234269, 0.0235812, 0.023669, 0.0236793", \
            "0.0256928, 0.0250527, 0.0250723, 0.0251293, 0.0251509", \
            "0.0288324, 0.0283488, 0.0279646, 0.0277698, 0.0277871", \
            "0.0340119, 0.0335193, 0.0333561, 0.032738, 0.032623" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0242075, 0.0245478, 0.0247244, 0.024813, 0.0248493", \
            "0.0242197, 0.0244902, 0.0246667, 0.0247415, 0.0247667", \
            "0.0261746, 0.0264179, 0.0265755, 0.0266665, 0.0266913", \
            "0.0289053, 0.0289945, 0.0291967, 0.0293291, 0.029358", \
            "0.0338696, 0.0337875, 0.0339195, 0.0340892, 0.0341515" \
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
            "0.17776, 0.227728, 0.301816, 0.504, 0.7142", \
            "0.20611, 0.255928, 0.330116, 0.5325, 0.7428", \
            "0.22862, 0.277428, 0.351116, 0.5529, 0.7631", \
            "0.23922, 0.287528, 0.360916, 0.5625, 0.7722", \
            "0.23132, 0.279028, 0.352416, 0.554, 0.7637" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01722, 0.07, 0.173, 0.4675, 0.7749", \
            "0.01722, 0.07, 0.1729, 0.4675, 0.775", \
            "0.0173, 0.0701, 0.1732, 0.4676, 0.7751", \
            "0.0173, 0.0701, 0.173, 0.4678, 0.7754", \
            "0.0174, 0.0702, 0.1732, 0.4679, 0.775" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.112613, 0.15895, 0.22232, 0.3914, 0.5671", \
            "0.140903, 0.1875, 0.25102, 0.4203, 0.5961", \
            "0.165433, 0.21186, 0.27472, 0.4433, 0.6188", \
            "0.175733, 0.22316, 0.28582, 0.4542, 0.6296", \
            "0.165733, 0.21566, 0.27832, 0.4467, 0.6221" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01484, 0.05868, 0.13862, 0.3717, 0.6161", \
            "0.01506, 0.05877, 0.1387, 0.3713, 0.6164", \
            "0.01599, 0.0591, 0.1387, 0.3713, 0.6162", \
            "0.0174, 0.0596, 0.1385, 0.3706, 0.6146", \
            "0.0199, 0.061, 0.1388, 0.3707, 0.6148" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0242075, 0.0245478, 0.0247244, 0.024813, 0.0248493", \
            "0.0242197, 0.0244902, 0.0246667, 0.0247415, 0.0247667", \
            "0.0261746, 0.0264179, 0.0265755, 0.0266665, 0.0266913", \
            "0.0289053, 0.0289945, 0.0291967, 0.0293291, 0.029358", \
            "0.0338696, 0.0337875, 0.0339195, 0.0340892, 0.0341515" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0236405, 0.0239281, 0.0241086, 0.0241833, 0.0242163", \
            "0.0233932, 0.0234269, 0.0235812, 0.023669, 0.0236793", \
            "0.0256928, 0.0250527, 0.0250723, 0.0251293, 0.0251509", \
            "0.0288324, 0.0283488, 0.0279646, 0.0277698, 0.0277871", \
            "0.0340119, 0.0335193, 0.0333561, 0.032738, 0.032623" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0102857;
      rise_capacitance : 0.0102901;
      fall_capacitance : 0.0102813;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00472105, -0.00478629, -0.00480675, -0.00481709, -0.00482629" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00471668, 0.00477373, 0.00365256, 0.00294511, 0.00259323" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00489737, -0.00499478, -0.00502803, -0.00503826, -0.00504838" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00498078, 0.00506197, 0.00387204, 0.00312287, 0.00274751" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00578957;
      rise_capacitance : 0.00579767;
      fall_capacitance : 0.00578147;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.189493, 0.338464, 0.671932", \
            "0.259593, 0.400396, 0.735117", \
            "0.354481, 0.505393, 0.862437" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.189144, 0.311386, 0.631417", \
            "0.287445, 0.376881, 0.689172", \
            "0.434099, 0.551337, 0.862437" \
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
            "0.0635156, 0.108308, 0.118391", \
            "0.0451914, 0.0675138, 0.0918896", \
            "0.206321, 0.243003, 0.197188" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0282292, 0.0812312, 0.118391", \
            "-0.0390947, 0.0169868, 0.0340869", \
            "-0.0789271, -0.0459448, 0" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0149326, 0.0151879, 0.0179262, 0.0220598, 0.0307093" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0134801, 0.0138933, 0.0167585, 0.0210053, 0.0298861" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00064083, -0.0002536, 0.00249922, 0.00666057, 0.0152813" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00694096, 0.00740688, 0.0102231, 0.0143934, 0.0230504" \
          );
        }
      }
    }
  }
}
