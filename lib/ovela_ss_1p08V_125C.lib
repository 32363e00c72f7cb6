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
    area : 61.6896;
    cell_leakage_power : 2436.48;
    leakage_power () {
      value : 2229.16;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 2556.69;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 2540.77;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 2419.34;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 2434.18;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 2351.65;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2335.74;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 2624.28;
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
            "0.41533, 0.53112, 0.71234, 1.2109, 1.7291", \
            "0.474, 0.59122, 0.77294, 1.2724, 1.7913", \
            "0.5721, 0.68852, 0.87024, 1.3701, 1.8891", \
            "0.6469, 0.76192, 0.94304, 1.4427, 1.9617", \
            "0.7433, 0.85652, 1.03654, 1.5345, 2.053" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.04041, 0.1669, 0.4179, 1.1293, 1.871", \
            "0.04042, 0.1669, 0.4179, 1.1292, 1.871", \
            "0.0403, 0.1669, 0.4179, 1.1291, 1.8707", \
            "0.0405, 0.167, 0.4182, 1.1293, 1.8706", \
            "0.0407, 0.1671, 0.4181, 1.1293, 1.8714" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.27784, 0.389156, 0.548032, 0.973, 1.414", \
            "0.33744, 0.449656, 0.608732, 1.0343, 1.476", \
            "0.43354, 0.545556, 0.704532, 1.1302, 1.573", \
            "0.50444, 0.616156, 0.774332, 1.1992, 1.641", \
            "0.59804, 0.710556, 0.867632, 1.2912, 1.731" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0358, 0.1427, 0.3367, 0.9001, 1.491", \
            "0.0361, 0.1426, 0.3365, 0.8995, 1.491", \
            "0.037, 0.1429, 0.3367, 0.8999, 1.492", \
            "0.0381, 0.1432, 0.3364, 0.9, 1.492", \
            "0.0409, 0.1442, 0.3366, 0.899, 1.492" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0155194, 0.0158138, 0.0159524, 0.0160071, 0.016053", \
            "0.0152693, 0.0154017, 0.0155374, 0.0155792, 0.0156302", \
            "0.0152521, 0.015297, 0.0153858, 0.0154349, 0.0154566", \
            "0.0157613, 0.0154803, 0.0155546, 0.0156096, 0.0156263", \
            "0.0168449, 0.0165662, 0.0162674, 0.0163008, 0.0163092" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0158787, 0.0162219, 0.016356, 0.0164172, 0.016413", \
            "0.0157008, 0.0159668, 0.0160995, 0.0161668, 0.0162064", \
            "0.0157809, 0.0160337, 0.0161486, 0.0162122, 0.0162557", \
            "0.0160669, 0.0163272, 0.0164531, 0.0165249, 0.0165468", \
            "0.0166737, 0.0170643, 0.017223, 0.0173162, 0.0173337" \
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
            "0.42724, 0.545256, 0.727432, 1.2278, 1.747", \
            "0.48714, 0.605856, 0.788232, 1.2891, 1.808", \
            "0.58414, 0.702056, 0.884332, 1.3852, 1.904", \
            "0.65544, 0.772156, 0.953832, 1.4542, 1.974", \
            "0.75004, 0.864756, 1.04513, 1.5442, 2.062" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0402, 0.166, 0.4164, 1.1276, 1.869", \
            "0.0403, 0.1661, 0.4164, 1.1275, 1.87", \
            "0.0402, 0.166, 0.4163, 1.1274, 1.869", \
            "0.0402, 0.1663, 0.4168, 1.127, 1.869", \
            "0.0404, 0.1662, 0.4167, 1.127, 1.869" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.26441, 0.37642, 0.53484, 0.9587, 1.4004", \
            "0.32281, 0.43632, 0.59524, 1.0199, 1.4603", \
            "0.4204, 0.53352, 0.69254, 1.1175, 1.5596", \
            "0.4948, 0.60772, 0.76584, 1.1898, 1.6317", \
            "0.5901, 0.70412, 0.86114, 1.2841, 1.724" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03509, 0.1421, 0.3359, 0.899, 1.4905", \
            "0.03527, 0.1421, 0.3359, 0.8986, 1.4899", \
            "0.0361, 0.1421, 0.3357, 0.8984, 1.4909", \
            "0.0374, 0.1425, 0.3351, 0.8983, 1.4907", \
            "0.0403, 0.1436, 0.3354, 0.8972, 1.4887" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0158787, 0.0162219, 0.016356, 0.0164172, 0.016413", \
            "0.0157008, 0.0159668, 0.0160995, 0.0161668, 0.0162064", \
            "0.0157809, 0.0160337, 0.0161486, 0.0162122, 0.0162557", \
            "0.0160669, 0.0163272, 0.0164531, 0.0165249, 0.0165468", \
            "0.0166737, 0.0170643, 0.017223, 0.0173162, 0.0173337" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0155194, 0.0158138, 0.0159524, 0.0160071, 0.016053", \
            "0.0152693, 0.0154017, 0.0155374, 0.0155792, 0.0156302", \
            "0.0152521, 0.015297, 0.0153858, 0.0154349, 0.0154566", \
            "0.0157613, 0.0154803, 0.0155546, 0.0156096, 0.0156263", \
            "0.0168449, 0.0165662, 0.0162674, 0.0163008, 0.0163092" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00980736;
      rise_capacitance : 0.00981296;
      fall_capacitance : 0.00980176;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00300802, -0.00304925, -0.00307038, -0.00307902, -0.00308718" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00301286, 0.00304123, 0.00306319, 0.00257116, 0.00199289" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00310278, -0.00316288, -0.00318851, -0.00319422, -0.00319951" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00319544, 0.0032435, 0.00326529, 0.002736, 0.00212309" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00552625;
      rise_capacitance : 0.00554166;
      fall_capacitance : 0.00551085;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.498547, 0.674238, 1.16788", \
            "0.627526, 0.774623, 1.32343", \
            "0.86265, 1.06331, 1.57509" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.503911, 0.632431, 1.11921", \
            "0.628265, 0.730571, 1.26828", \
            "0.937484, 1.02039, 1.48041" \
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
            "0.145131, 0.293593, 0.455993", \
            "0.0246218, 0.175306, 0.330856", \
            "0, 0.169517, 0.229689" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0650208, 0.213584, 0.389292", \
            "-0.0909458, 0.0784529, 0.252222", \
            "-0.243307, -0.110285, 0.0996913" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00986001, 0.0096052, 0.00977285, 0.0101817, 0.011141" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00900885, 0.00877714, 0.00899126, 0.00939382, 0.0103595" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000223222, -0.000395177, -0.000215547, 0.00021381, 0.00120291" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00459305, 0.00441669, 0.00459421, 0.00499825, 0.00595245" \
          );
        }
      }
    }
  }
}
