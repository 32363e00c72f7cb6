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
            "0.9386, 1.12006, 1.42532, 2.2742, 3.156", \
            "1.0325, 1.21366, 1.51882, 2.3668, 3.248", \
            "1.2425, 1.42356, 1.72862, 2.5768, 3.461", \
            "1.4811, 1.66236, 1.96772, 2.817, 3.699", \
            "1.8731, 2.05416, 2.36032, 3.211, 4.095" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.066, 0.2775, 0.6939, 1.8673, 3.089", \
            "0.066, 0.2774, 0.6939, 1.8661, 3.088", \
            "0.066, 0.2774, 0.6939, 1.866, 3.088", \
            "0.066, 0.2775, 0.694, 1.867, 3.087", \
            "0.066, 0.2775, 0.6938, 1.867, 3.088" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.71312, 0.902708, 1.18668, 1.9566, 2.756", \
            "0.81152, 1.00091, 1.28468, 2.0536, 2.856", \
            "1.02532, 1.21451, 1.49818, 2.2666, 3.069", \
            "1.26832, 1.45781, 1.74188, 2.5116, 3.313", \
            "1.66762, 1.85921, 2.14458, 2.9146, 3.718" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0636, 0.26, 0.6148, 1.64, 2.717", \
            "0.0638, 0.26, 0.6148, 1.639, 2.716", \
            "0.064, 0.2601, 0.6148, 1.639, 2.716", \
            "0.0641, 0.2601, 0.6148, 1.639, 2.717", \
            "0.0662, 0.2607, 0.614, 1.64, 2.716" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00465605, 0.00477557, 0.00489106, 0.00489759, 0.00491493", \
            "0.00463731, 0.00479331, 0.00484224, 0.00486557, 0.00489331", \
            "0.00462854, 0.00479298, 0.00484187, 0.00486592, 0.00487566", \
            "0.00462451, 0.00478223, 0.00482996, 0.00485425, 0.00486439", \
            "0.00462265, 0.00477569, 0.00482174, 0.00484411, 0.00486825" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00486342, 0.00499843, 0.00509417, 0.00511685, 0.00514063", \
            "0.00484728, 0.00503233, 0.00505299, 0.00512444, 0.00514422", \
            "0.004841, 0.00500348, 0.00506118, 0.00509439, 0.00510857", \
            "0.00483765, 0.00499649, 0.00505132, 0.00508432, 0.0050989", \
            "0.00483432, 0.0049888, 0.00504183, 0.00507419, 0.00508837" \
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
            "0.99192, 1.17501, 1.48028, 2.3286, 3.211", \
            "1.09052, 1.27331, 1.57818, 2.4256, 3.309", \
            "1.30452, 1.48701, 1.79178, 2.6386, 3.523", \
            "1.54762, 1.73031, 2.03548, 2.8846, 3.767", \
            "1.94832, 2.13101, 2.43658, 3.2876, 4.172" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0653, 0.2754, 0.6909, 1.862, 3.085", \
            "0.0653, 0.2754, 0.6909, 1.863, 3.082", \
            "0.0653, 0.2755, 0.6909, 1.862, 3.084", \
            "0.0653, 0.2754, 0.6909, 1.863, 3.085", \
            "0.0653, 0.2755, 0.691, 1.864, 3.085" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.6597, 0.85216, 1.13662, 1.9053, 2.706", \
            "0.7533, 0.94566, 1.23002, 2, 2.798", \
            "0.963, 1.15526, 1.43972, 2.21, 3.011", \
            "1.2014, 1.39416, 1.67882, 2.45, 3.249", \
            "1.5919, 1.78656, 2.07212, 2.844, 3.648" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0614, 0.259, 0.6126, 1.638, 2.715", \
            "0.0616, 0.2591, 0.6126, 1.6379, 2.715", \
            "0.0617, 0.2592, 0.6126, 1.6378, 2.715", \
            "0.062, 0.2592, 0.6126, 1.638, 2.715", \
            "0.0641, 0.2598, 0.6126, 1.638, 2.716" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00486342, 0.00499843, 0.00509417, 0.00511685, 0.00514063", \
            "0.00484728, 0.00503233, 0.00505299, 0.00512444, 0.00514422", \
            "0.004841, 0.00500348, 0.00506118, 0.00509439, 0.00510857", \
            "0.00483765, 0.00499649, 0.00505132, 0.00508432, 0.0050989", \
            "0.00483432, 0.0049888, 0.00504183, 0.00507419, 0.00508837" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00465605, 0.00477557, 0.00489106, 0.00489759, 0.00491493", \
            "0.00463731, 0.00479331, 0.00484224, 0.00486557, 0.00489331", \
            "0.00462854, 0.00479298, 0.00484187, 0.00486592, 0.00487566", \
            "0.00462451, 0.00478223, 0.00482996, 0.00485425, 0.00486439", \
            "0.00462265, 0.00477569, 0.00482174, 0.00484411, 0.00486825" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00362506;
      rise_capacitance : 0.00363019;
      fall_capacitance : 0.00361992;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00288687, 0.00285851, 0.00285718, 0.00286833, 0.00289073" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00344561, 0.00337991, 0.00329297, 0.00323791, 0.00298466" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00273156, 0.00269777, 0.0026943, 0.00270343, 0.00272413" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00331139, 0.00322069, 0.0031355, 0.0030735, 0.00282365" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00304661;
      rise_capacitance : 0.00303751;
      fall_capacitance : 0.00305571;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, -0.167237, -0.406406", \
            "0.292666, 0, -0.371078", \
            "1.62562, 1.26167, 0.600844" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0353281, -0.167237, -0.474141", \
            "0.292666, 0, -0.519509", \
            "0.880547, 0.593725, 0" \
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
            "0.388609, 0.627141, 1.21922", \
            "0.376284, 0.579487, 1.11323", \
            "0.474141, 0.742156, 1.20169" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.423937, 0.66895, 1.28695", \
            "0.752569, 1.0141, 1.63274", \
            "2.03203, 2.30068, 2.80394" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000250776, 8.76287e-05, 4.63292e-05, 4.39108e-05, 7.13284e-05" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00190386, 0.00179454, 0.00175451, 0.00175504, 0.00177769" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "5.83836e-05, -4.47935e-05, -7.55456e-05, -7.48396e-05, -4.76359e-05" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00203141, 0.00192253, 0.00189296, 0.00189459, 0.00191649" \
          );
        }
      }
    }
  }
}
