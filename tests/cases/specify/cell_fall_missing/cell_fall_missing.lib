/* Test library for char/specify.tcl, case cell_fall_missing */
library (specify_cell_fall_missing) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  cell (ovela_saff_1) {
    area : 39.9168;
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
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.100, 0.101, 0.102, 0.103", \
            "0.110, 0.1374, 0.112, 0.113", \
            "0.120, 0.121, 0.122, 0.123" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.500, 0.501, 0.502, 0.503", \
            "0.510, 0.519, 0.512, 0.513", \
            "0.520, 0.521, 0.522, 0.523" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.200, 0.201, 0.202, 0.203", \
            "0.210, 0.2456, 0.212, 0.213", \
            "0.220, 0.221, 0.222, 0.223" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.600, 0.601, 0.602, 0.603", \
            "0.610, 0.619, 0.612, 0.613", \
            "0.620, 0.621, 0.622, 0.623" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ("0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9");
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
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.300, 0.301, 0.302, 0.303", \
            "0.310, 0.3582, 0.312, 0.313", \
            "0.320, 0.321, 0.322, 0.323" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.700, 0.701, 0.702, 0.703", \
            "0.710, 0.719, 0.712, 0.713", \
            "0.720, 0.721, 0.722, 0.723" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.800, 0.801, 0.802, 0.803", \
            "0.810, 0.819, 0.812, 0.813", \
            "0.820, 0.821, 0.822, 0.823" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x4) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ("0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.051, 0.062, 0.044", \
            "0.070, 0.08651, 0.059", \
            "0.033, 0.071, 0.048" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.064, 0.058, 0.049", \
            "0.077, 0.069, 0.052", \
            "0.09349, 0.081, 0.060" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.012, 0.027, 0.019", \
            "0.008, 0.0306, 0.04108", \
            "-0.004, 0.015, 0.022" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.011, 0.03572, -0.009", \
            "0.024, 0.018, 0.003", \
            "0.031, 0.007, -0.015" \
          );
        }
      }
    }
  }
}
