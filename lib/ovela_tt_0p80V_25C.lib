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
    area : 58.0608;
    cell_leakage_power : 151.581;
    leakage_power () {
      value : 140.008;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 152.51;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 162.197;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 151.659;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 149.691;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 142.824;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 152.514;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 161.247;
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
            "1.10552, 1.31177, 1.62514, 2.4798, 3.364", \
            "1.20502, 1.41147, 1.72544, 2.5808, 3.467", \
            "1.41892, 1.62387, 1.93754, 2.794, 3.68", \
            "1.65852, 1.86197, 2.17464, 3.03, 3.916", \
            "2.05722, 2.25887, 2.57064, 3.425, 4.31" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0707, 0.2778, 0.6907, 1.8611, 3.083", \
            "0.0708, 0.2778, 0.6906, 1.8619, 3.084", \
            "0.0708, 0.2778, 0.6905, 1.8627, 3.084", \
            "0.0708, 0.278, 0.6906, 1.862, 3.084", \
            "0.071, 0.2779, 0.6906, 1.862, 3.082" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.70909, 0.907446, 1.19921, 1.9722, 2.777", \
            "0.80599, 1.00485, 1.29731, 2.0732, 2.875", \
            "1.01809, 1.21645, 1.50891, 2.2852, 3.087", \
            "1.25599, 1.45345, 1.74551, 2.5212, 3.323", \
            "1.64799, 1.84585, 2.13651, 2.9112, 3.716" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0621, 0.2585, 0.6143, 1.638, 2.713", \
            "0.0625, 0.2585, 0.6144, 1.638, 2.715", \
            "0.0632, 0.2589, 0.6151, 1.639, 2.715", \
            "0.0637, 0.259, 0.615, 1.637, 2.715", \
            "0.0658, 0.2598, 0.615, 1.638, 2.713" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0091183, 0.00931028, 0.0094047, 0.00934641, 0.00942869", \
            "0.00908372, 0.00923689, 0.00932312, 0.00933492, 0.0093404", \
            "0.00905994, 0.00921918, 0.00928201, 0.00931521, 0.0093276", \
            "0.00910909, 0.00925938, 0.00931778, 0.00934961, 0.00936099", \
            "0.00928498, 0.00937782, 0.0094315, 0.00945937, 0.00946887" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00878692, 0.00893586, 0.00903724, 0.00902937, 0.00907386", \
            "0.00874863, 0.00891991, 0.00897867, 0.00901095, 0.00903729", \
            "0.00871009, 0.00888159, 0.00894778, 0.00899216, 0.00901086", \
            "0.00874806, 0.00891539, 0.00898638, 0.00902826, 0.00904176", \
            "0.00879822, 0.00901054, 0.00908552, 0.00912963, 0.00914427" \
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
            "1.04859, 1.25705, 1.56921, 2.4232, 3.307", \
            "1.14639, 1.35525, 1.66781, 2.5232, 3.407", \
            "1.35989, 1.56775, 1.88021, 2.7362, 3.621", \
            "1.59879, 1.80555, 2.11751, 2.9722, 3.858", \
            "1.99359, 2.19925, 2.50951, 3.3662, 4.25" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0712, 0.2767, 0.6877, 1.86, 3.081", \
            "0.0711, 0.2768, 0.6877, 1.86, 3.078", \
            "0.0713, 0.2767, 0.6877, 1.859, 3.079", \
            "0.0714, 0.2767, 0.688, 1.86, 3.078", \
            "0.0714, 0.2769, 0.688, 1.859, 3.082" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.772917, 0.97917, 1.27464, 2.0513, 2.854", \
            "0.871617, 1.07827, 1.37444, 2.152, 2.957", \
            "1.08442, 1.28987, 1.58584, 2.364, 3.169", \
            "1.32322, 1.52747, 1.82254, 2.6, 3.405", \
            "1.71962, 1.92357, 2.21774, 2.995, 3.797" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0632, 0.2599, 0.6138, 1.6354, 2.713", \
            "0.0635, 0.26, 0.6141, 1.6349, 2.712", \
            "0.0642, 0.2604, 0.6142, 1.6357, 2.712", \
            "0.0646, 0.2606, 0.6141, 1.635, 2.711", \
            "0.0665, 0.2612, 0.6145, 1.635, 2.713" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00878692, 0.00893586, 0.00903724, 0.00902937, 0.00907386", \
            "0.00874863, 0.00891991, 0.00897867, 0.00901095, 0.00903729", \
            "0.00871009, 0.00888159, 0.00894778, 0.00899216, 0.00901086", \
            "0.00874806, 0.00891539, 0.00898638, 0.00902826, 0.00904176", \
            "0.00879822, 0.00901054, 0.00908552, 0.00912963, 0.00914427" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0091183, 0.00931028, 0.0094047, 0.00934641, 0.00942869", \
            "0.00908372, 0.00923689, 0.00932312, 0.00933492, 0.0093404", \
            "0.00905994, 0.00921918, 0.00928201, 0.00931521, 0.0093276", \
            "0.00910909, 0.00925938, 0.00931778, 0.00934961, 0.00936099", \
            "0.00928498, 0.00937782, 0.0094315, 0.00945937, 0.00946887" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00597607;
      rise_capacitance : 0.0059832;
      fall_capacitance : 0.00596894;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00133146, -0.00133365, -0.00134026, -0.00134324, -0.00134535" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00133358, 0.00132797, 0.00134372, 0.00134194, 0.00125327" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00128295, -0.00128542, -0.00129387, -0.00129481, -0.00129381" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00133544, 0.00133628, 0.00134388, 0.00134536, 0.00125406" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00573916;
      rise_capacitance : 0.00577449;
      fall_capacitance : 0.00570384;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "1.01113, 1.22086, 2.16578", \
            "1.26208, 1.47697, 2.51757", \
            "1.91311, 2.1242, 3.06971" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.875302, 1.11043, 2.09359", \
            "1.11043, 1.31872, 2.27904", \
            "1.73263, 1.93185, 2.82417" \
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
            "0.457544, 0.740283, 1.44385", \
            "0.185071, 0.369243, 1.10144", \
            "-0.0721927, 0.111399, 0.732193" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.405006, 0.647748, 1.33733", \
            "0.185071, 0.441311, 1.10144", \
            "-0.288771, -0.078674, 0.627594" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00401529, 0.00383916, 0.00378554, 0.00377146, 0.00378603" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00651081, 0.00640638, 0.00636026, 0.00634416, 0.00633792" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000456556, -0.000542847, -0.00061188, -0.000616836, -0.000598948" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00305342, 0.00300802, 0.00291087, 0.00290205, 0.00291439" \
          );
        }
      }
    }
  }
}
