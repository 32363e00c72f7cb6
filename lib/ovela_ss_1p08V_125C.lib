/* ovela_ss_1p08V_125C: written by char/char.tcl from ngspice runs on the netlists of signoff extract (make liberty) */

library (ovela_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ovela_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ovela_ss_1p08V_125C;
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
    cell_leakage_power : 1770.08;
    leakage_power () {
      value : 1893.53;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 2070.82;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1647.99;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1468;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 2070.82;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 1893.53;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1468;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1647.99;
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
            "0.435943, 0.54266, 0.72282, 1.2223, 1.7408", \
            "0.492233, 0.59906, 0.77932, 1.2791, 1.7978", \
            "0.597233, 0.70426, 0.88492, 1.3854, 1.905", \
            "0.681333, 0.78786, 0.96862, 1.4697, 1.9899", \
            "0.784833, 0.88966, 1.06982, 1.5698, 2.09" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03786, 0.1661, 0.419, 1.1307, 1.8724", \
            "0.0378, 0.1661, 0.4191, 1.1305, 1.8724", \
            "0.0379, 0.1661, 0.419, 1.1305, 1.8722", \
            "0.038, 0.1661, 0.419, 1.1307, 1.8721", \
            "0.0382, 0.1662, 0.4189, 1.1306, 1.872" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.32272, 0.429368, 0.584696, 1.0086, 1.45", \
            "0.38012, 0.486968, 0.642396, 1.0665, 1.509", \
            "0.48722, 0.594868, 0.750696, 1.1756, 1.618", \
            "0.57112, 0.679768, 0.835896, 1.2616, 1.704", \
            "0.67292, 0.783668, 0.939396, 1.3646, 1.806" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0367, 0.1407, 0.3355, 0.9001, 1.492", \
            "0.0368, 0.1408, 0.3356, 0.9, 1.493", \
            "0.0375, 0.141, 0.3357, 0.901, 1.491", \
            "0.0389, 0.1415, 0.3356, 0.9, 1.493", \
            "0.0425, 0.1428, 0.3355, 0.899, 1.492" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00883655, 0.0091226, 0.00923155, 0.00927264, 0.00930979", \
            "0.00881141, 0.00907781, 0.00918133, 0.00918186, 0.00921996", \
            "0.00888446, 0.00910384, 0.00917237, 0.00921171, 0.00925047", \
            "0.00924726, 0.00924389, 0.00927506, 0.00929548, 0.00930424", \
            "0.0103451, 0.00991939, 0.00970223, 0.00967124, 0.00966449" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00917047, 0.00946876, 0.00957923, 0.00968511, 0.00967385", \
            "0.00913342, 0.00942824, 0.00952893, 0.00963341, 0.00965899", \
            "0.00913421, 0.00941548, 0.00952607, 0.00959371, 0.0096205", \
            "0.00921772, 0.00948413, 0.00958883, 0.00965367, 0.00967916", \
            "0.00954629, 0.00981931, 0.00991721, 0.00997465, 0.00999034" \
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
            "0.45542, 0.563268, 0.743496, 1.2427, 1.763", \
            "0.51302, 0.620968, 0.801196, 1.3006, 1.819", \
            "0.62042, 0.728468, 0.909296, 1.4096, 1.929", \
            "0.70522, 0.812868, 0.993796, 1.4946, 2.015", \
            "0.80942, 0.915268, 1.0956, 1.5956, 2.115" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0375, 0.1651, 0.4175, 1.1292, 1.87", \
            "0.0375, 0.1651, 0.4175, 1.129, 1.87", \
            "0.0376, 0.1651, 0.4175, 1.129, 1.871", \
            "0.0376, 0.165, 0.4175, 1.129, 1.87", \
            "0.0379, 0.1651, 0.4174, 1.129, 1.87" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.302823, 0.41106, 0.56662, 0.991, 1.4327", \
            "0.358863, 0.46736, 0.62302, 1.0475, 1.4897", \
            "0.463533, 0.57286, 0.72892, 1.1542, 1.5973", \
            "0.546633, 0.65696, 0.81322, 1.2389, 1.6807", \
            "0.647733, 0.76026, 0.91602, 1.3411, 1.783" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03562, 0.1403, 0.3344, 0.8997, 1.4916", \
            "0.03573, 0.1404, 0.3344, 0.8998, 1.4917", \
            "0.0364, 0.1405, 0.3342, 0.8998, 1.4916", \
            "0.0378, 0.141, 0.3342, 0.8997, 1.4907", \
            "0.0416, 0.1422, 0.3346, 0.8984, 1.492" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00917047, 0.00946876, 0.00957923, 0.00968511, 0.00967385", \
            "0.00913342, 0.00942824, 0.00952893, 0.00963341, 0.00965899", \
            "0.00913421, 0.00941548, 0.00952607, 0.00959371, 0.0096205", \
            "0.00921772, 0.00948413, 0.00958883, 0.00965367, 0.00967916", \
            "0.00954629, 0.00981931, 0.00991721, 0.00997465, 0.00999034" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00883655, 0.0091226, 0.00923155, 0.00927264, 0.00930979", \
            "0.00881141, 0.00907781, 0.00918133, 0.00918186, 0.00921996", \
            "0.00888446, 0.00910384, 0.00917237, 0.00921171, 0.00925047", \
            "0.00924726, 0.00924389, 0.00927506, 0.00929548, 0.00930424", \
            "0.0103451, 0.00991939, 0.00970223, 0.00967124, 0.00966449" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00372763;
      rise_capacitance : 0.00373991;
      fall_capacitance : 0.00371535;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00556596, 0.00551209, 0.00557245, 0.00580386, 0.00661252" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00671456, 0.00651979, 0.00656438, 0.00649102, 0.00604829" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00520564, 0.00513231, 0.00519305, 0.00543743, 0.00627435" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00653851, 0.00632415, 0.00635081, 0.0063056, 0.00611128" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00301734;
      rise_capacitance : 0.00302273;
      fall_capacitance : 0.00301195;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, -0.0598953, 0.117828", \
            "0.298463, 0.128355, 0.18701", \
            "1.57883, 1.32722, 1.18903" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0309628, -0.0609234, 0.120798", \
            "0.185351, 0.0624556, 0.112428", \
            "0.450699, 0.31631, 0.401608" \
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
            "0.169323, 0.2927, 0.444047", \
            "0.189781, 0.288819, 0.502378", \
            "0.378838, 0.390516, 0.556478" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.197578, 0.338792, 0.529619", \
            "0.448695, 0.566602, 0.713279", \
            "1.78607, 1.73041, 1.84146" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000301929, 0.000157936, 0.000453763, 0.000996629, 0.00221679" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0033373, 0.0032072, 0.0034965, 0.00400797, 0.00519316" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "3.91102e-05, -6.09171e-05, 0.000219886, 0.000753717, 0.00196175" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00364071, 0.00349211, 0.00378103, 0.00429466, 0.00546503" \
          );
        }
      }
    }
  }
  cell (ovela_ddsaff_1) {
    area : 58.0608;
    cell_leakage_power : 2362.4;
    leakage_power () {
      value : 2091.88;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 2315.89;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 2527.34;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 2514.54;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 2296.91;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 2110.86;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2322.35;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 2719.46;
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
            "0.47007, 0.58965, 0.7724, 1.2729, 1.7924", \
            "0.52455, 0.64405, 0.8269, 1.3278, 1.8469", \
            "0.61125, 0.72935, 0.9121, 1.413, 1.9331", \
            "0.67085, 0.78775, 0.97, 1.4708, 1.9899", \
            "0.73495, 0.85005, 1.031, 1.5301, 2.049" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.04149, 0.1672, 0.4181, 1.1291, 1.8709", \
            "0.0415, 0.1673, 0.4181, 1.1291, 1.8708", \
            "0.0415, 0.1673, 0.418, 1.129, 1.8709", \
            "0.0416, 0.1674, 0.4183, 1.1292, 1.8707", \
            "0.0418, 0.1674, 0.4183, 1.1293, 1.8712" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.29425, 0.40551, 0.56352, 0.9881, 1.43", \
            "0.34805, 0.45931, 0.61752, 1.043, 1.484", \
            "0.43315, 0.54411, 0.70242, 1.128, 1.57", \
            "0.49155, 0.60241, 0.76022, 1.185, 1.627", \
            "0.55375, 0.66531, 0.82222, 1.246, 1.687" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0362, 0.1412, 0.3357, 0.9002, 1.491", \
            "0.0364, 0.1412, 0.3356, 0.8998, 1.491", \
            "0.0373, 0.1415, 0.336, 0.9, 1.492", \
            "0.0384, 0.1418, 0.3357, 0.899, 1.491", \
            "0.0407, 0.1428, 0.3361, 0.898, 1.49" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0162178, 0.0165068, 0.0166084, 0.0166999, 0.0167029", \
            "0.0161242, 0.0163968, 0.0164913, 0.0165422, 0.0165702", \
            "0.0161797, 0.0163997, 0.0164998, 0.0165635, 0.0165851", \
            "0.0165625, 0.0165956, 0.0166889, 0.0167434, 0.0167596", \
            "0.0174109, 0.0174126, 0.0172497, 0.017298, 0.0173122" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0156709, 0.0159772, 0.0160944, 0.0161704, 0.0161853", \
            "0.0155551, 0.0158584, 0.0159836, 0.0160347, 0.0160715", \
            "0.0155673, 0.0158441, 0.0159696, 0.0160456, 0.0160628", \
            "0.0156368, 0.0160161, 0.0161574, 0.0162311, 0.0162564", \
            "0.0155603, 0.0164925, 0.0166808, 0.0167903, 0.0168148" \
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
            "0.45425, 0.57591, 0.75862, 1.2586, 1.778", \
            "0.50865, 0.63021, 0.81312, 1.314, 1.833", \
            "0.59495, 0.71551, 0.89822, 1.399, 1.918", \
            "0.65385, 0.77361, 0.95592, 1.457, 1.976", \
            "0.71625, 0.83431, 1.01552, 1.515, 2.034" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.042, 0.1669, 0.4167, 1.1275, 1.869", \
            "0.042, 0.167, 0.4167, 1.1273, 1.869", \
            "0.042, 0.1669, 0.4166, 1.127, 1.869", \
            "0.0421, 0.1671, 0.4169, 1.128, 1.87", \
            "0.0423, 0.1672, 0.4168, 1.127, 1.869" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.31315, 0.42865, 0.5878, 1.013, 1.4546", \
            "0.36695, 0.48255, 0.6419, 1.0677, 1.5098", \
            "0.45285, 0.56755, 0.7268, 1.1526, 1.5946", \
            "0.51205, 0.62645, 0.785, 1.21, 1.6525", \
            "0.57605, 0.69085, 0.8484, 1.2723, 1.713" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03679, 0.1419, 0.3351, 0.8988, 1.4908", \
            "0.037, 0.142, 0.3354, 0.8985, 1.49", \
            "0.0378, 0.1422, 0.3355, 0.8989, 1.4909", \
            "0.0388, 0.1425, 0.3351, 0.8987, 1.4907", \
            "0.041, 0.1433, 0.3351, 0.8977, 1.4899" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0156709, 0.0159772, 0.0160944, 0.0161704, 0.0161853", \
            "0.0155551, 0.0158584, 0.0159836, 0.0160347, 0.0160715", \
            "0.0155673, 0.0158441, 0.0159696, 0.0160456, 0.0160628", \
            "0.0156368, 0.0160161, 0.0161574, 0.0162311, 0.0162564", \
            "0.0155603, 0.0164925, 0.0166808, 0.0167903, 0.0168148" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0162178, 0.0165068, 0.0166084, 0.0166999, 0.0167029", \
            "0.0161242, 0.0163968, 0.0164913, 0.0165422, 0.0165702", \
            "0.0161797, 0.0163997, 0.0164998, 0.0165635, 0.0165851", \
            "0.0165625, 0.0165956, 0.0166889, 0.0167434, 0.0167596", \
            "0.0174109, 0.0174126, 0.0172497, 0.017298, 0.0173122" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00606051;
      rise_capacitance : 0.00606198;
      fall_capacitance : 0.00605905;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00241101, -0.00243262, -0.00244631, -0.00245113, -0.00245578" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00242199, 0.00243294, 0.00244413, 0.00212756, 0.00162953" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00232351, -0.00234591, -0.00236127, -0.00236333, -0.00236383" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00242243, 0.00243856, 0.00244479, 0.00212393, 0.00162843" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00575078;
      rise_capacitance : 0.00574266;
      fall_capacitance : 0.00575891;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.529169, 0.696499, 1.40423", \
            "0.741949, 0.836201, 1.52907", \
            "0.930036, 1.07601, 1.81626" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.477386, 0.62599, 1.30518", \
            "0.581425, 0.767682, 1.42874", \
            "0.871986, 0.974059, 1.62631" \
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
            "0.160663, 0.290712, 0.451359", \
            "0.0615748, 0.16889, 0.269003", \
            "0.0472989, 0.241018, 0.247672" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.124214, 0.246355, 0.351057", \
            "-0.024226, 0.122829, 0.226529", \
            "-0.158776, -0.0566323, 0.0870255" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00731458, 0.00703662, 0.00721422, 0.00763582, 0.00859554" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0117927, 0.0116177, 0.0117876, 0.0121768, 0.0131151" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000822368, -0.00101526, -0.000772615, -0.000343458, 0.000642279" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00555689, 0.00530764, 0.00553323, 0.00593429, 0.00688597" \
          );
        }
      }
    }
  }
}
