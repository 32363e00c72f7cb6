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
    area : 58.0608;
    cell_leakage_power : 862.226;
    leakage_power () {
      value : 848.457;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 841.474;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 872.453;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 887.069;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 807.68;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 882.08;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 913.073;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 845.523;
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
            "0.191197, 0.24136, 0.31558, 0.5177, 0.728", \
            "0.215247, 0.26491, 0.33904, 0.5412, 0.7517", \
            "0.223007, 0.27167, 0.34544, 0.5473, 0.7577", \
            "0.211417, 0.25937, 0.33274, 0.5343, 0.744", \
            "0.158717, 0.20597, 0.27924, 0.4807, 0.6902" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01779, 0.07038, 0.17362, 0.4681, 0.7757", \
            "0.01779, 0.07038, 0.1736, 0.4681, 0.7757", \
            "0.0178, 0.0704, 0.1736, 0.4682, 0.7757", \
            "0.0178, 0.0704, 0.1736, 0.4681, 0.7758", \
            "0.0179, 0.0704, 0.1738, 0.4681, 0.7755" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12105, 0.166466, 0.229552, 0.3988, 0.5748", \
            "0.14478, 0.190166, 0.253152, 0.4226, 0.5986", \
            "0.15309, 0.198366, 0.261052, 0.4299, 0.6055", \
            "0.14109, 0.187166, 0.249552, 0.4181, 0.5936", \
            "0.08569, 0.133966, 0.196152, 0.3647, 0.54" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01527, 0.0582, 0.1387, 0.372, 0.6158", \
            "0.01551, 0.0583, 0.1386, 0.3719, 0.6167", \
            "0.0162, 0.0586, 0.1386, 0.3718, 0.6154", \
            "0.0175, 0.0591, 0.1385, 0.3711, 0.6151", \
            "0.0201, 0.0604, 0.1388, 0.3712, 0.6154" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0247946, 0.0250964, 0.0252615, 0.0253531, 0.0253858", \
            "0.0248203, 0.0250462, 0.0252088, 0.0252887, 0.0253288", \
            "0.0265759, 0.026373, 0.0264592, 0.0265385, 0.0265613", \
            "0.0287184, 0.0286094, 0.0283997, 0.0282834, 0.0283078", \
            "0.0322094, 0.032058, 0.0319977, 0.0316006, 0.0314999" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0240021, 0.0243257, 0.0245, 0.0246047, 0.0246315", \
            "0.0239905, 0.0242837, 0.024457, 0.0245652, 0.0245869", \
            "0.0252291, 0.0255529, 0.025746, 0.0258544, 0.0258844", \
            "0.0267383, 0.0272268, 0.0274249, 0.0275982, 0.0276367", \
            "0.0302686, 0.0303876, 0.0305386, 0.0306981, 0.0307913" \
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
            "0.18539, 0.236366, 0.310652, 0.513, 0.7231", \
            "0.20948, 0.260166, 0.334452, 0.5367, 0.7468", \
            "0.21719, 0.267066, 0.341052, 0.543, 0.7531", \
            "0.20459, 0.253866, 0.327452, 0.5291, 0.7389", \
            "0.14979, 0.198366, 0.271852, 0.4733, 0.683" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178, 0.0703, 0.1731, 0.4675, 0.7751", \
            "0.01785, 0.0703, 0.1731, 0.4675, 0.7748", \
            "0.0179, 0.0705, 0.1732, 0.4676, 0.7751", \
            "0.0179, 0.0704, 0.1731, 0.4675, 0.775", \
            "0.0179, 0.0705, 0.1732, 0.4674, 0.7748" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.127817, 0.17508, 0.23855, 0.4078, 0.5839", \
            "0.151537, 0.19852, 0.26194, 0.4314, 0.6074", \
            "0.159907, 0.20657, 0.26954, 0.4384, 0.614", \
            "0.148817, 0.19617, 0.25884, 0.4274, 0.6029", \
            "0.0954167, 0.14507, 0.20754, 0.376, 0.5514" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01545, 0.05862, 0.13851, 0.3713, 0.6164", \
            "0.01567, 0.05868, 0.1385, 0.3716, 0.6164", \
            "0.01629, 0.0589, 0.1383, 0.3715, 0.6162", \
            "0.0175, 0.0595, 0.1382, 0.3707, 0.6147", \
            "0.0199, 0.0606, 0.1383, 0.3708, 0.6149" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0240021, 0.0243257, 0.0245, 0.0246047, 0.0246315", \
            "0.0239905, 0.0242837, 0.024457, 0.0245652, 0.0245869", \
            "0.0252291, 0.0255529, 0.025746, 0.0258544, 0.0258844", \
            "0.0267383, 0.0272268, 0.0274249, 0.0275982, 0.0276367", \
            "0.0302686, 0.0303876, 0.0305386, 0.0306981, 0.0307913" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0247946, 0.0250964, 0.0252615, 0.0253531, 0.0253858", \
            "0.0248203, 0.0250462, 0.0252088, 0.0252887, 0.0253288", \
            "0.0265759, 0.026373, 0.0264592, 0.0265385, 0.0265613", \
            "0.0287184, 0.0286094, 0.0283997, 0.0282834, 0.0283078", \
            "0.0322094, 0.032058, 0.0319977, 0.0316006, 0.0314999" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00646573;
      rise_capacitance : 0.0064666;
      fall_capacitance : 0.00646486;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00371147, -0.003752, -0.00376586, -0.00376979, -0.00377316" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00370999, 0.00374774, 0.00293567, 0.00234801, 0.00205634" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00361126, -0.00366561, -0.00368443, -0.00369279, -0.00369808" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00369608, 0.00373526, 0.00292605, 0.00234105, 0.00205179" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00601964;
      rise_capacitance : 0.00601208;
      fall_capacitance : 0.00602719;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.202933, 0.366484, 0.778785", \
            "0.276415, 0.451206, 0.849634", \
            "0.399531, 0.557213, 0.940672" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.181125, 0.336675, 0.752599", \
            "0.239479, 0.391916, 0.78764", \
            "0.410046, 0.510778, 1.01303" \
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
            "0.060375, 0.0981969, 0.0353879", \
            "0.0649132, 0.0820375, 0", \
            "0.284326, 0.325041, 0.185478" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0415078, 0.0666336, 0", \
            "-0.0140281, 0.0174727, -0.0464344", \
            "-0.0399531, 0, -0.0723594" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0109868, 0.0112146, 0.0139916, 0.0181184, 0.0267771" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0176648, 0.0181261, 0.0209198, 0.0251477, 0.0340484" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00141479, -0.00101112, 0.00175449, 0.00589358, 0.0144869" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00839729, 0.00884361, 0.0116449, 0.015793, 0.024434" \
          );
        }
      }
    }
  }
}
