/* ovela_tt_0p80V_25C: written by char/char.tcl from ngspice runs on the netlists of signoff extract (make liberty) */

library (ovela_tt_0p80V_25C) {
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
  nom_voltage : 0.8;
  operating_conditions (ovela_tt_0p80V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.8;
  }
  default_operating_conditions : ovela_tt_0p80V_25C;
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
    cell_leakage_power : 118.424;
    leakage_power () {
      value : 127.889;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 135.224;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 109.341;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 101.241;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 135.224;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 127.89;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 101.241;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 109.341;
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
            "0.939417, 1.12087, 1.42604, 2.2747, 3.157", \
            "1.03342, 1.21467, 1.51974, 2.368, 3.249", \
            "1.24372, 1.42477, 1.72994, 2.579, 3.461", \
            "1.48262, 1.66387, 1.96924, 2.819, 3.701", \
            "1.87502, 2.05607, 2.36224, 3.214, 4.097" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.066, 0.2774, 0.6939, 1.8664, 3.088", \
            "0.0659, 0.2775, 0.6939, 1.8662, 3.088", \
            "0.066, 0.2775, 0.6939, 1.8668, 3.089", \
            "0.066, 0.2774, 0.6939, 1.867, 3.088", \
            "0.066, 0.2775, 0.6939, 1.867, 3.089" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.71179, 0.901386, 1.18549, 1.9542, 2.756", \
            "0.81049, 0.999786, 1.28369, 2.0532, 2.854", \
            "1.02469, 1.21389, 1.49759, 2.2672, 3.068", \
            "1.26819, 1.45769, 1.74189, 2.5122, 3.313", \
            "1.66809, 1.85969, 2.14419, 2.9162, 3.717" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0635, 0.26, 0.6144, 1.639, 2.716", \
            "0.0638, 0.26, 0.6148, 1.639, 2.716", \
            "0.064, 0.2601, 0.6148, 1.639, 2.717", \
            "0.0641, 0.2602, 0.6148, 1.639, 2.717", \
            "0.0662, 0.2607, 0.615, 1.64, 2.717" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00476965, 0.0048854, 0.00500039, 0.00502012, 0.0050288", \
            "0.00475824, 0.00490181, 0.00496215, 0.00499758, 0.0049756", \
            "0.00476335, 0.00491132, 0.00496103, 0.00497918, 0.00498571", \
            "0.00478371, 0.00491958, 0.00495582, 0.00497263, 0.00497991", \
            "0.00491618, 0.00494441, 0.00496133, 0.00496787, 0.00497364" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00492057, 0.00508542, 0.00518254, 0.00519151, 0.00521658", \
            "0.00490775, 0.00507326, 0.00517159, 0.00513808, 0.00519747", \
            "0.00490284, 0.00506868, 0.0051254, 0.00516302, 0.00517899", \
            "0.00489746, 0.00506041, 0.00511794, 0.00515329, 0.00516968", \
            "0.00488716, 0.0050502, 0.00510746, 0.00514268, 0.00515832" \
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
            "0.99049, 1.17369, 1.47899, 2.3272, 3.21", \
            "1.08939, 1.27219, 1.57729, 2.4252, 3.308", \
            "1.30389, 1.48639, 1.79119, 2.6392, 3.522", \
            "1.54749, 1.73029, 2.03539, 2.8842, 3.767", \
            "1.94879, 2.13149, 2.43719, 3.2872, 4.172" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0653, 0.2754, 0.6909, 1.862, 3.082", \
            "0.0653, 0.2754, 0.6908, 1.863, 3.085", \
            "0.0652, 0.2755, 0.6909, 1.863, 3.085", \
            "0.0653, 0.2755, 0.6909, 1.862, 3.085", \
            "0.0653, 0.2755, 0.691, 1.862, 3.085" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.660417, 0.85297, 1.13734, 1.907, 2.707", \
            "0.754217, 0.94657, 1.23094, 2.0008, 2.799", \
            "0.964217, 1.15657, 1.44094, 2.2108, 3.011", \
            "1.20292, 1.39567, 1.68034, 2.451, 3.25", \
            "1.59382, 1.78847, 2.07394, 2.845, 3.647" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0614, 0.2591, 0.6125, 1.6369, 2.714", \
            "0.0616, 0.2591, 0.6125, 1.638, 2.715", \
            "0.0617, 0.2591, 0.6126, 1.6374, 2.714", \
            "0.062, 0.2592, 0.6126, 1.638, 2.715", \
            "0.0641, 0.2599, 0.6127, 1.637, 2.715" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00492057, 0.00508542, 0.00518254, 0.00519151, 0.00521658", \
            "0.00490775, 0.00507326, 0.00517159, 0.00513808, 0.00519747", \
            "0.00490284, 0.00506868, 0.0051254, 0.00516302, 0.00517899", \
            "0.00489746, 0.00506041, 0.00511794, 0.00515329, 0.00516968", \
            "0.00488716, 0.0050502, 0.00510746, 0.00514268, 0.00515832" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00476965, 0.0048854, 0.00500039, 0.00502012, 0.0050288", \
            "0.00475824, 0.00490181, 0.00496215, 0.00499758, 0.0049756", \
            "0.00476335, 0.00491132, 0.00496103, 0.00497918, 0.00498571", \
            "0.00478371, 0.00491958, 0.00495582, 0.00497263, 0.00497991", \
            "0.00491618, 0.00494441, 0.00496133, 0.00496787, 0.00497364" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0036754;
      rise_capacitance : 0.00368682;
      fall_capacitance : 0.00366398;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0028746, 0.00284528, 0.002846, 0.00285675, 0.00287917" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00349743, 0.00340323, 0.00331964, 0.00326317, 0.00300317" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00271775, 0.00269258, 0.00268824, 0.00269752, 0.0027187" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00333837, 0.00324274, 0.00315956, 0.00309619, 0.00283967" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00304903;
      rise_capacitance : 0.00303892;
      fall_capacitance : 0.00305914;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, -0.166657, -0.486469", \
            "0.292082, 0, -0.370661", \
            "1.5684, 1.26025, 0.594294" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0352448, -0.166904, -0.489201", \
            "0.267311, 0, -0.518926", \
            "0.885754, 0.590938, 0" \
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
            "0.392211, 0.619173, 1.26535", \
            "0.387463, 0.550238, 1.11198", \
            "0.509927, 0.722452, 1.17478" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.449548, 0.667617, 1.30046", \
            "0.746655, 1.01973, 1.67841", \
            "2.02953, 2.2981, 2.76435" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00025045, 8.62556e-05, 4.45831e-05, 4.45577e-05, 6.92596e-05" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00191063, 0.00179876, 0.00175792, 0.00175887, 0.00178161" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "5.01672e-05, -3.98563e-05, -7.71004e-05, -7.68256e-05, -4.9879e-05" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00202844, 0.00192556, 0.00189631, 0.00189692, 0.00191914" \
          );
        }
      }
    }
  }
  cell (ovela_ddsaff_1) {
    area : 61.6896;
    cell_leakage_power : 151.94;
    leakage_power () {
      value : 141.383;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 161.124;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 161.753;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 143.541;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 151.066;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 151.438;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 152.068;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 153.149;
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
            "0.890617, 1.08991, 1.39782, 2.2457, 3.126", \
            "0.993717, 1.19421, 1.50272, 2.3511, 3.234", \
            "1.21762, 1.41731, 1.72592, 2.575, 3.458", \
            "1.46602, 1.66451, 1.97262, 2.822, 3.705", \
            "1.87262, 2.06961, 2.37722, 3.226, 4.11" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.069, 0.2771, 0.6904, 1.862, 3.085", \
            "0.0691, 0.2771, 0.6904, 1.8615, 3.083", \
            "0.069, 0.2771, 0.6904, 1.8614, 3.085", \
            "0.069, 0.2771, 0.6904, 1.862, 3.085", \
            "0.069, 0.2772, 0.6904, 1.862, 3.084" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.61187, 0.811098, 1.10396, 1.8776, 2.677", \
            "0.72207, 0.921698, 1.21516, 1.9886, 2.79", \
            "0.95197, 1.1511, 1.44456, 2.2186, 3.024", \
            "1.20447, 1.4028, 1.69606, 2.4706, 3.274", \
            "1.61327, 1.8119, 2.10426, 2.8786, 3.684" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0601, 0.2615, 0.6166, 1.638, 2.715", \
            "0.0605, 0.2615, 0.6165, 1.638, 2.715", \
            "0.061, 0.2617, 0.6162, 1.638, 2.714", \
            "0.0615, 0.2619, 0.6164, 1.638, 2.714", \
            "0.0635, 0.2624, 0.617, 1.638, 2.714" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00863683, 0.00881264, 0.00881383, 0.00885533, 0.00899161", \
            "0.00852216, 0.00865837, 0.00876556, 0.00879954, 0.00878202", \
            "0.00840513, 0.00854955, 0.00860237, 0.00863713, 0.00867478", \
            "0.00842811, 0.00855525, 0.00860745, 0.0086349, 0.00864123", \
            "0.00866199, 0.00864625, 0.00869126, 0.00871399, 0.00871962" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00884, 0.00909475, 0.00903538, 0.00913208, 0.00915978", \
            "0.00876398, 0.00897203, 0.00900991, 0.00907531, 0.00908017", \
            "0.00871055, 0.00888957, 0.00895485, 0.00898981, 0.0090059", \
            "0.00874635, 0.00892408, 0.00898574, 0.00902966, 0.00903767", \
            "0.00884162, 0.00903379, 0.00910461, 0.00914405, 0.00915585" \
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
            "0.92617, 1.13, 1.44066, 2.2936, 3.174", \
            "1.03667, 1.2406, 1.55186, 2.4046, 3.289", \
            "1.26707, 1.47, 1.78116, 2.6356, 3.521", \
            "1.52007, 1.722, 2.03276, 2.8866, 3.771", \
            "1.93067, 2.1314, 2.44126, 3.2946, 4.181" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0687, 0.2752, 0.6874, 1.861, 3.081", \
            "0.0687, 0.2753, 0.6873, 1.86, 3.081", \
            "0.0686, 0.2753, 0.6873, 1.86, 3.08", \
            "0.0687, 0.2753, 0.6873, 1.859, 3.081", \
            "0.0688, 0.2754, 0.688, 1.859, 3.08" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.573717, 0.77291, 1.06442, 1.834, 2.633", \
            "0.676617, 0.87701, 1.16912, 1.939, 2.741", \
            "0.900217, 1.10001, 1.39212, 2.1624, 2.963", \
            "1.14822, 1.34711, 1.63892, 2.409, 3.211", \
            "1.55392, 1.75251, 2.04342, 2.814, 3.617" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0588, 0.2607, 0.6152, 1.6353, 2.712", \
            "0.059, 0.2607, 0.615, 1.635, 2.712", \
            "0.0594, 0.2607, 0.6151, 1.635, 2.711", \
            "0.0597, 0.2607, 0.6146, 1.635, 2.711", \
            "0.0617, 0.2608, 0.6145, 1.635, 2.711" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00884, 0.00909475, 0.00903538, 0.00913208, 0.00915978", \
            "0.00876398, 0.00897203, 0.00900991, 0.00907531, 0.00908017", \
            "0.00871055, 0.00888957, 0.00895485, 0.00898981, 0.0090059", \
            "0.00874635, 0.00892408, 0.00898574, 0.00902966, 0.00903767", \
            "0.00884162, 0.00903379, 0.00910461, 0.00914405, 0.00915585" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00863683, 0.00881264, 0.00881383, 0.00885533, 0.00899161", \
            "0.00852216, 0.00865837, 0.00876556, 0.00879954, 0.00878202", \
            "0.00840513, 0.00854955, 0.00860237, 0.00863713, 0.00867478", \
            "0.00842811, 0.00855525, 0.00860745, 0.0086349, 0.00864123", \
            "0.00866199, 0.00864625, 0.00869126, 0.00871399, 0.00871962" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00975999;
      rise_capacitance : 0.0097523;
      fall_capacitance : 0.00976767;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00166159, -0.00167127, -0.00167703, -0.00167985, -0.00168232" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00165481, 0.00167926, 0.0016707, 0.00167645, 0.00144576" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0017067, -0.00172361, -0.0017386, -0.00174222, -0.00174312" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00176541, 0.00177549, 0.00178963, 0.00179104, 0.00154422" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00552021;
      rise_capacitance : 0.00553436;
      fall_capacitance : 0.00550606;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.986662, 1.11086, 1.93566", \
            "1.21132, 1.38567, 2.18084", \
            "1.99883, 2.03545, 2.85997" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.937362, 1.10681, 1.92019", \
            "1.16837, 1.28617, 2.16267", \
            "1.85398, 2.03545, 2.76135" \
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
            "0.380893, 0.683512, 1.37393", \
            "0.201443, 0.489284, 1.16312", \
            "-0.198641, 0, 0.788958" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.236651, 0.544911, 1.25806", \
            "0, 0.280619, 1.01773", \
            "-0.529708, -0.218084, 0.465072" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00538136, 0.00521411, 0.00514233, 0.00512051, 0.00512145" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00496187, 0.00484103, 0.00479905, 0.00477851, 0.00478207" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000114553, -0.00024303, -0.000298129, -0.000302843, -0.000286946" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0025666, 0.0024364, 0.00239815, 0.00238586, 0.00239684" \
          );
        }
      }
    }
  }
}
