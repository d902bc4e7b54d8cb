library (obp_slew_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.0234");
  }
  cell (obp_slew_buf) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.11, 0.12", "0.21, 0.22");
        }
        cell_fall (delay_template) {
          values ("0.13, 0.14", "0.23, 0.24");
        }
      }
    }
  }
  cell (obp_slew_inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.5");
          values ("0.11, 0.12", "0.21, 0.22");
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.5");
          values ("0.13, 0.14", "0.23, 0.24");
        }
      }
    }
  }
}
