/* Stand-in Liberty at 0.8 V */

library (stand_in_low) {
  nom_voltage : 0.8;
  cell (ovela_ddsaff_1) {
    pin (CLK) {
      max_transition : 2.5074;
    }
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 2.86" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 2.761" \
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
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.789" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.465" \
          );
        }
      }
    }
  }
  cell (ovela_saff_1) {
    pin (CLK) {
      max_transition : 2.5074;
    }
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.5943" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0" \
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
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 1.1748" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 2.7644" \
          );
        }
      }
    }
  }
}
