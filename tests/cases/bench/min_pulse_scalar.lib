/* least CLK high and low time of obp_pgen_1 as one value each, as obpulse.liberty writes it for flops */
library (obp_min_pulse_scalar) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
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
        rise_constraint (scalar) {
          values ( \
            "0.15" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "0.2" \
          );
        }
      }
    }
  }
}
