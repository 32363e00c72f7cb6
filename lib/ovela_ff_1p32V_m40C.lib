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
      value : 562.755;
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
            "0.1763, 0.22113, 0.29427, 0.4963, 0.7064", \
            "0.205, 0.24986, 0.32322, 0.5254, 0.7355", \
            "0.23459, 0.27866, 0.35172, 0.5534, 0.7636", \
            "0.2495, 0.29276, 0.36542, 0.5667, 0.7763", \
            "0.2484, 0.29026, 0.36252, 0.5637, 0.7732" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01625, 0.06943, 0.17377, 0.4686, 0.7763", \
            "0.01627, 0.06943, 0.1737, 0.4687, 0.7763", \
            "0.01635, 0.0695, 0.1737, 0.4686, 0.7762", \
            "0.0165, 0.0694, 0.1737, 0.4686, 0.776", \
            "0.0168, 0.0695, 0.1738, 0.4685, 0.7759" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.13136, 0.175028, 0.237116, 0.4062, 0.5822", \
            "0.16059, 0.204428, 0.266616, 0.4358, 0.6116", \
            "0.18902, 0.233328, 0.295316, 0.4641, 0.6398", \
            "0.20312, 0.248728, 0.310416, 0.4789, 0.6544", \
            "0.20162, 0.250228, 0.311716, 0.4801, 0.6554" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01532, 0.058, 0.1384, 0.3724, 0.6167", \
            "0.0155, 0.058, 0.1383, 0.3724, 0.617", \
            "0.0166, 0.0584, 0.1384, 0.3718, 0.6166", \
            "0.0184, 0.0592, 0.1386, 0.3714, 0.6155", \
            "0.0219, 0.0609, 0.1387, 0.3717, 0.6156" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0133881, 0.0137575, 0.0139101, 0.0139963, 0.0140231", \
            "0.0133887, 0.0137297, 0.0138875, 0.0139605, 0.013986", \
            "0.0145293, 0.0148062, 0.014932, 0.0149846, 0.0149896", \
            "0.0170365, 0.0172477, 0.0173669, 0.0174129, 0.0174147", \
            "0.0228245, 0.0229291, 0.0230467, 0.0230986, 0.0231076" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141419, 0.0145048, 0.0146703, 0.0147716, 0.0148049", \
            "0.0141501, 0.0144891, 0.0146583, 0.0147484, 0.0147824", \
            "0.0151806, 0.0154615, 0.0156017, 0.0156727, 0.0156908", \
            "0.0176197, 0.0178294, 0.0179634, 0.0180264, 0.0180393", \
            "0.0233709, 0.0234706, 0.0236015, 0.0236705, 0.0236912" \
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
            "0.18406, 0.229428, 0.302716, 0.5046, 0.7145", \
            "0.21335, 0.258728, 0.332116, 0.5342, 0.7446", \
            "0.24212, 0.286828, 0.359916, 0.5616, 0.7718", \
            "0.25732, 0.301028, 0.373716, 0.5751, 0.7847", \
            "0.25832, 0.300628, 0.372916, 0.5741, 0.7836" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01606, 0.0691, 0.1731, 0.4679, 0.7757", \
            "0.01605, 0.0691, 0.1731, 0.4679, 0.7756", \
            "0.0161, 0.0691, 0.1732, 0.468, 0.7756", \
            "0.0163, 0.069, 0.1731, 0.4678, 0.7757", \
            "0.0165, 0.0691, 0.1731, 0.4677, 0.7753" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12336, 0.16768, 0.22981, 0.3989, 0.5746", \
            "0.15195, 0.19647, 0.25872, 0.4281, 0.6038", \
            "0.18115, 0.22616, 0.28822, 0.457, 0.6328", \
            "0.195, 0.24146, 0.30312, 0.4716, 0.6471", \
            "0.1914, 0.24086, 0.30232, 0.4707, 0.6461" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01486, 0.05782, 0.1382, 0.372, 0.6163", \
            "0.01507, 0.05785, 0.138, 0.372, 0.6164", \
            "0.01612, 0.0583, 0.138, 0.3714, 0.6164", \
            "0.018, 0.059, 0.138, 0.3711, 0.6151", \
            "0.0213, 0.0608, 0.1382, 0.371, 0.6152" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141419, 0.0145048, 0.0146703, 0.0147716, 0.0148049", \
            "0.0141501, 0.0144891, 0.0146583, 0.0147484, 0.0147824", \
            "0.0151806, 0.0154615, 0.0156017, 0.0156727, 0.0156908", \
            "0.0176197, 0.0178294, 0.0179634, 0.0180264, 0.0180393", \
            "0.0233709, 0.0234706, 0.0236015, 0.0236705, 0.0236912" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0133881, 0.0137575, 0.0139101, 0.0139963, 0.0140231", \
            "0.0133887, 0.0137297, 0.0138875, 0.0139605, 0.013986", \
            "0.0145293, 0.0148062, 0.014932, 0.0149846, 0.0149896", \
            "0.0170365, 0.0172477, 0.0173669, 0.0174129, 0.0174147", \
            "0.0228245, 0.0229291, 0.0230467, 0.0230986, 0.0231076" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00401116;
      rise_capacitance : 0.004027;
      fall_capacitance : 0.00399532;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00883277, 0.00888357, 0.0111205, 0.0159651, 0.0270193" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00989388, 0.0100854, 0.0121306, 0.0145356, 0.0190162" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00809638, 0.00813206, 0.0104441, 0.0153293, 0.0264275" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00978158, 0.00995774, 0.0120914, 0.0147604, 0.0190858" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00319888;
      rise_capacitance : 0.0031981;
      fall_capacitance : 0.00319966;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, 0.0272854, 0.237406", \
            "0.30014, 0.221364, 0.368392", \
            "1.54314, 1.28937, 1.51145" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.00716146, 0.0272854, 0.237406", \
            "0.095499, 0.0804958, 0.276294", \
            "0.276974, 0.230245, 0.431844" \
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
            "0.0572917, 0.109142, 0.118703", \
            "0.0818562, 0.120744, 0.184196", \
            "0.316542, 0.230245, 0.215922" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0859375, 0.136427, 0.158271", \
            "0.368353, 0.362231, 0.368392", \
            "1.58271, 1.42752, 1.58343" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000144304, 0.000705598, 0.00400393, 0.00881408, 0.0187121" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00492695, 0.00561216, 0.00894885, 0.013777, 0.0236712" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000194577, 0.000338915, 0.00357638, 0.00835118, 0.0182316" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00548645, 0.00617853, 0.00948063, 0.0142817, 0.0241611" \
          );
        }
      }
    }
  }
}
