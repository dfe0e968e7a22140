/* Made-up library: the setup rise table has two rows for three index_1 points. */
library (kitlib_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.1, 0.3");
  }
  cell (flop_1) {
    area : 10.0;
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x2) {
          values ( \
            "0.10, 0.05", \
            "0.30, 0.25" \
          );
        }
        /* own index_1 over the template's */
        fall_constraint (CONSTRAINT_3x2) {
          index_1 ("0.1, 0.3, 0.5");
          values ("0.0, 0.1", "0.2, 0.3", "0.4, 0.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x2) {
          values ("-0.01, 0.02", "-0.03, 0.00", "-0.06, -0.02");
        }
      }
    }
  }
}
