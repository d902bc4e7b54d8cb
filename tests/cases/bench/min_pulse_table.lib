/* least CLK high and low time of obp_pgen_1 as a table over the CLK slew, for the pgen_min_pulse tests */
library (obp_min_pulse_table) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
  }
  cell (obp_pgen_1) {
    area : 29.0304;
    pin (P) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.15, 0.18, 0.22, 0.4" \
          );
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.2, 0.24, 0.3, 0.45" \
          );
        }
      }
    }
  }
}
