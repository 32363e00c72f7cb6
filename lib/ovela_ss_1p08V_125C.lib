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
            "0.43556, 0.54231, 0.72252, 1.2218, 1.7404", \
            "0.49165, 0.59851, 0.77872, 1.2783, 1.7972", \
            "0.59655, 0.70351, 0.88422, 1.3846, 1.9044", \
            "0.68045, 0.78691, 0.96772, 1.4688, 1.9889", \
            "0.78385, 0.88871, 1.06892, 1.5689, 2.088" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03785, 0.1661, 0.419, 1.1306, 1.8725", \
            "0.0379, 0.166, 0.419, 1.1307, 1.8724", \
            "0.038, 0.1661, 0.4191, 1.1305, 1.8719", \
            "0.038, 0.1662, 0.419, 1.1307, 1.8721", \
            "0.0382, 0.1662, 0.4189, 1.1308, 1.872" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.32297, 0.429558, 0.584876, 1.0091, 1.451", \
            "0.38017, 0.486958, 0.642376, 1.0666, 1.508", \
            "0.48687, 0.594458, 0.750376, 1.1756, 1.617", \
            "0.57047, 0.679058, 0.835176, 1.2606, 1.703", \
            "0.67217, 0.782958, 0.938576, 1.3636, 1.805" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0366, 0.1408, 0.3357, 0.9002, 1.492", \
            "0.0368, 0.1408, 0.3356, 0.9008, 1.491", \
            "0.0375, 0.141, 0.3357, 0.9, 1.492", \
            "0.0389, 0.1414, 0.3357, 0.9, 1.493", \
            "0.0425, 0.1428, 0.3356, 0.9, 1.491" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00860191, 0.00889707, 0.00899892, 0.00906005, 0.0091007", \
            "0.00856071, 0.0088636, 0.0089365, 0.00900632, 0.00904913", \
            "0.0085691, 0.00884433, 0.00893813, 0.00899311, 0.00901162", \
            "0.00867484, 0.00893242, 0.0090212, 0.00907034, 0.00908507", \
            "0.00908112, 0.00931148, 0.00939248, 0.00943164, 0.00943503" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00902828, 0.00932413, 0.00943527, 0.00951939, 0.00953786", \
            "0.00899725, 0.00927534, 0.00940565, 0.00947703, 0.00950684", \
            "0.00900328, 0.00928028, 0.00938607, 0.009452, 0.00948181", \
            "0.00908865, 0.00935026, 0.00945228, 0.00951367, 0.00953754", \
            "0.00945423, 0.00968982, 0.00978395, 0.00983681, 0.00985203" \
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
            "0.45557, 0.563458, 0.743676, 1.2428, 1.763", \
            "0.51297, 0.620958, 0.801176, 1.3006, 1.82", \
            "0.62007, 0.728058, 0.908876, 1.4086, 1.929", \
            "0.70457, 0.812158, 0.993176, 1.4936, 2.014", \
            "0.80867, 0.914558, 1.09478, 1.5946, 2.114" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0376, 0.165, 0.4175, 1.1289, 1.871", \
            "0.0376, 0.1651, 0.4175, 1.1289, 1.872", \
            "0.0375, 0.1651, 0.4174, 1.129, 1.872", \
            "0.0376, 0.1651, 0.4175, 1.129, 1.871", \
            "0.0378, 0.1651, 0.4175, 1.129, 1.87" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.30244, 0.41081, 0.56622, 0.9906, 1.4326", \
            "0.35829, 0.46681, 0.62242, 1.0471, 1.4893", \
            "0.46275, 0.57211, 0.72812, 1.1535, 1.5959", \
            "0.54585, 0.65611, 0.81232, 1.2379, 1.6802", \
            "0.64685, 0.75941, 0.91502, 1.3401, 1.782" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03562, 0.1402, 0.3345, 0.8994, 1.4919", \
            "0.03574, 0.1403, 0.3344, 0.899, 1.4918", \
            "0.0365, 0.1405, 0.3345, 0.8997, 1.4919", \
            "0.0378, 0.141, 0.3344, 0.8997, 1.4914", \
            "0.0416, 0.1422, 0.3346, 0.8984, 1.49" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00902828, 0.00932413, 0.00943527, 0.00951939, 0.00953786", \
            "0.00899725, 0.00927534, 0.00940565, 0.00947703, 0.00950684", \
            "0.00900328, 0.00928028, 0.00938607, 0.009452, 0.00948181", \
            "0.00908865, 0.00935026, 0.00945228, 0.00951367, 0.00953754", \
            "0.00945423, 0.00968982, 0.00978395, 0.00983681, 0.00985203" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00860191, 0.00889707, 0.00899892, 0.00906005, 0.0091007", \
            "0.00856071, 0.0088636, 0.0089365, 0.00900632, 0.00904913", \
            "0.0085691, 0.00884433, 0.00893813, 0.00899311, 0.00901162", \
            "0.00867484, 0.00893242, 0.0090212, 0.00907034, 0.00908507", \
            "0.00908112, 0.00931148, 0.00939248, 0.00943164, 0.00943503" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00367168;
      rise_capacitance : 0.00368321;
      fall_capacitance : 0.00366015;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0055861, 0.00553372, 0.00559472, 0.00582531, 0.00663978" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00666243, 0.00646886, 0.00651693, 0.0064484, 0.00600883" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00521287, 0.00514278, 0.00520533, 0.00545234, 0.0062948" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.006486, 0.00627439, 0.00630814, 0.00626814, 0.00607824" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00301989;
      rise_capacitance : 0.00301465;
      fall_capacitance : 0.00302514;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0, -0.0467229, 0.0985729", \
            "0.303699, 0.149214, 0.167303", \
            "1.62645, 1.33843, 1.1437" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0337604, -0.0467229, 0.0985729", \
            "0.186892, 0.0596854, 0.167303", \
            "0.443578, 0.334606, 0.408464" \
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
            "0.168802, 0.280338, 0.443578", \
            "0.186892, 0.298427, 0.501909", \
            "0.345005, 0.390374, 0.571849" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.185682, 0.32706, 0.492865", \
            "0.467229, 0.567011, 0.72498", \
            "1.77431, 1.78457, 1.79724" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000304133, 0.000165876, 0.000453601, 0.000998019, 0.00221726" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00330988, 0.00321436, 0.00348751, 0.00400161, 0.00518433" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "4.20942e-05, -5.75429e-05, 0.000224284, 0.00075614, 0.00196372" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00361508, 0.00348679, 0.00377459, 0.00428866, 0.00545965" \
          );
        }
      }
    }
  }
}
