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
    cell_leakage_power : 714.141;
    leakage_power () {
      value : 919.426;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 825.766;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 548.622;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 562.754;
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
      value : 562.752;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 548.621;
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
            "0.0133811, 0.0137504, 0.0139028, 0.0139864, 0.0140185", \
            "0.013379, 0.0137179, 0.0138664, 0.0139434, 0.0139801", \
            "0.0145127, 0.0147904, 0.0149161, 0.0149661, 0.0149797", \
            "0.0170175, 0.0172261, 0.0173465, 0.0173898, 0.0173955", \
            "0.0228031, 0.0229055, 0.0230249, 0.0230736, 0.0230885" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141249, 0.0144882, 0.0146538, 0.0147531, 0.0147891", \
            "0.0141331, 0.0144794, 0.0146418, 0.0147312, 0.0147659", \
            "0.0151589, 0.0154399, 0.0155806, 0.0156516, 0.0156664", \
            "0.0175943, 0.0178043, 0.0179377, 0.0180007, 0.0180135", \
            "0.0233437, 0.0234434, 0.0235744, 0.0236434, 0.0236615" \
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
            "0.0141249, 0.0144882, 0.0146538, 0.0147531, 0.0147891", \
            "0.0141331, 0.0144794, 0.0146418, 0.0147312, 0.0147659", \
            "0.0151589, 0.0154399, 0.0155806, 0.0156516, 0.0156664", \
            "0.0175943, 0.0178043, 0.0179377, 0.0180007, 0.0180135", \
            "0.0233437, 0.0234434, 0.0235744, 0.0236434, 0.0236615" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0133811, 0.0137504, 0.0139028, 0.0139864, 0.0140185", \
            "0.013379, 0.0137179, 0.0138664, 0.0139434, 0.0139801", \
            "0.0145127, 0.0147904, 0.0149161, 0.0149661, 0.0149797", \
            "0.0170175, 0.0172261, 0.0173465, 0.0173898, 0.0173955", \
            "0.0228031, 0.0229055, 0.0230249, 0.0230736, 0.0230885" \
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
}
