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
            "0.00465065, 0.00476885, 0.00488478, 0.00490519, 0.00491253", \
            "0.00463447, 0.00478919, 0.00483936, 0.00485957, 0.00489091", \
            "0.00462566, 0.00478326, 0.00483807, 0.00486072, 0.00487286", \
            "0.00462167, 0.00477915, 0.00482684, 0.00485105, 0.00486159", \
            "0.00461961, 0.00477261, 0.00481846, 0.00484091, 0.00485105" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00485794, 0.00502819, 0.00508581, 0.00511445, 0.00514663", \
            "0.00484153, 0.00500741, 0.00508355, 0.00508484, 0.00511542", \
            "0.0048352, 0.00499856, 0.00505267, 0.00508919, 0.00510257", \
            "0.00483181, 0.00499105, 0.00504564, 0.00507872, 0.0050933", \
            "0.00482852, 0.00498296, 0.00503615, 0.00506819, 0.00508277" \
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
            "0.00485794, 0.00502819, 0.00508581, 0.00511445, 0.00514663", \
            "0.00484153, 0.00500741, 0.00508355, 0.00508484, 0.00511542", \
            "0.0048352, 0.00499856, 0.00505267, 0.00508919, 0.00510257", \
            "0.00483181, 0.00499105, 0.00504564, 0.00507872, 0.0050933", \
            "0.00482852, 0.00498296, 0.00503615, 0.00506819, 0.00508277" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00465065, 0.00476885, 0.00488478, 0.00490519, 0.00491253", \
            "0.00463447, 0.00478919, 0.00483936, 0.00485957, 0.00489091", \
            "0.00462566, 0.00478326, 0.00483807, 0.00486072, 0.00487286", \
            "0.00462167, 0.00477915, 0.00482684, 0.00485105, 0.00486159", \
            "0.00461961, 0.00477261, 0.00481846, 0.00484091, 0.00485105" \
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
}
