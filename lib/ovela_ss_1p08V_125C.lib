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
            "0.0085978, 0.0088927, 0.00901231, 0.00905357, 0.00908882", \
            "0.00855552, 0.00884486, 0.00893309, 0.00900092, 0.00901781", \
            "0.00856288, 0.00883779, 0.0089317, 0.00898716, 0.00903052", \
            "0.0086669, 0.00892632, 0.00901283, 0.00906332, 0.00907967", \
            "0.00907091, 0.00930176, 0.00938298, 0.00942192, 0.00942909" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00901958, 0.00931375, 0.00942474, 0.00949725, 0.0095276", \
            "0.00898748, 0.00928732, 0.00937654, 0.00946731, 0.00950576", \
            "0.00899258, 0.00926937, 0.00937565, 0.00944282, 0.00947047", \
            "0.00907736, 0.00933957, 0.00944131, 0.00950179, 0.00952728", \
            "0.00944105, 0.00967658, 0.00977055, 0.00982384, 0.00983907" \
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
            "0.00901958, 0.00931375, 0.00942474, 0.00949725, 0.0095276", \
            "0.00898748, 0.00928732, 0.00937654, 0.00946731, 0.00950576", \
            "0.00899258, 0.00926937, 0.00937565, 0.00944282, 0.00947047", \
            "0.00907736, 0.00933957, 0.00944131, 0.00950179, 0.00952728", \
            "0.00944105, 0.00967658, 0.00977055, 0.00982384, 0.00983907" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0085978, 0.0088927, 0.00901231, 0.00905357, 0.00908882", \
            "0.00855552, 0.00884486, 0.00893309, 0.00900092, 0.00901781", \
            "0.00856288, 0.00883779, 0.0089317, 0.00898716, 0.00903052", \
            "0.0086669, 0.00892632, 0.00901283, 0.00906332, 0.00907967", \
            "0.00907091, 0.00930176, 0.00938298, 0.00942192, 0.00942909" \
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
}
