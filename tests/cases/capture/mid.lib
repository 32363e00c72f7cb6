/* Stand-in Liberty at 1.08 V */

library (stand_in_mid) {
  nom_voltage : 1.08;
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
            "0.7, 0.8, 1.575" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 1.48" \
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
            "0.7, 0.8, 0.2297" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.0997" \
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
            "0.7, 0.8, 1.189" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.4016" \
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
            "0.7, 0.8, 0.5565" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 1.8415" \
          );
        }
      }
    }
  }
}
