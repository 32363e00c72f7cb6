/* Our side of the worst last case for the clock pin capacitance */

library (test_ours) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (test_ff) {
    area : 10.0;
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!CLK&!D&!Q&Q_N";
    }
    leakage_power () {
      value : 200;
      when : "CLK&D&Q&!Q_N";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.200, 0.300", \
            "0.400, 0.500" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.020, 0.300", \
            "0.030, 0.400" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.150, 0.250", \
            "0.350, 0.450" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.015, 0.250", \
            "0.025, 0.350" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0300, 0.0400", \
            "0.0320, 0.0420" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0310, 0.0410", \
            "0.0330, 0.0430" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00202;
      rise_capacitance : 0.00204;
      fall_capacitance : 0.00206;
      internal_power () {
        when : "D";
        rise_power (energy_2) {
          index_1 ("0.0186, 0.5");
          values ( \
            "0.0100, 0.0120" \
          );
        }
        fall_power (energy_2) {
          index_1 ("0.0186, 0.5");
          values ( \
            "0.0200, 0.0220" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "0.050, 0.020", \
            "0.120, 0.090" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "0.060, 0.010", \
            "0.140, 0.100" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "-0.020, 0.010", \
            "-0.080, -0.050" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "0.030, 0.040", \
            "0.050, 0.060" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_2) {
          index_1 ("0.0186, 0.5");
          values ( \
            "0.0020, 0.0030" \
          );
        }
        fall_power (energy_2) {
          index_1 ("0.0186, 0.5");
          values ( \
            "0.0010, 0.0015" \
          );
        }
      }
    }
  }
}
