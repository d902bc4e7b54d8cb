library (obp_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.5, 1.0");
    index_2 ("0.001, 0.02, 0.03, 0.1");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.02, 0.03, 0.1");
    index_2 ("0.0186, 0.5");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.2, 1.0");
    index_2 ("0.0186, 0.2, 1.0");
  }
  lu_table_template (width_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.2, 1.0");
  }
  cell (obp_case_buf) {
    area : 5.4432;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.1011, 0.1122, 0.1233, 0.1544", \
                  "0.2011, 0.2122, 0.2233, 0.2544", \
                  "0.3011, 0.3122, 0.3233, 0.3544", \
                  "0.4011, 0.4122, 0.4233, 0.4544");
        }
        cell_fall (delay_template) {
          values ("0.0911, 0.1021, 0.1131, 0.1441", \
                  "0.1911, 0.2021, 0.2131, 0.2441", \
                  "0.2911, 0.3021, 0.3131, 0.3441", \
                  "0.3911, 0.4021, 0.4131, 0.4441");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
  }
  cell (obp_case_inv) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_2 ("0.001, 0.015, 0.025, 0.1");
          values ("0.0501, 0.0612, 0.0723, 0.1034", \
                  "0.1501, 0.1612, 0.1723, 0.2034", \
                  "0.2501, 0.2612, 0.2723, 0.3034", \
                  "0.3501, 0.3612, 0.3723, 0.4034");
        }
        cell_fall (delay_template) {
          index_2 ("0.001, 0.015, 0.025, 0.1");
          values ("0.0401, 0.0512, 0.0623, 0.0934", \
                  "0.1401, 0.1512, 0.1623, 0.1934", \
                  "0.2401, 0.2512, 0.2623, 0.2934", \
                  "0.3401, 0.3512, 0.3623, 0.3934");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
  }
  cell (obp_case_xor) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.02, 0.03");
          values ("0.1301, 0.1402", "0.2301, 0.2402");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.02, 0.03");
          values ("0.1201, 0.1302", "0.2201, 0.2302");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.02, 0.03");
          values ("0.1501, 0.1602", "0.2501, 0.2602");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.02, 0.03");
          values ("0.1401, 0.1502", "0.2401, 0.2502");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.02, 0.03");
          values ("0.1501, 0.1602", "0.2501, 0.2602");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.02, 0.03");
          values ("0.1401, 0.1502", "0.2401, 0.2502");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (load_by_slew) {
          values ("0.1701, 0.2701", "0.1802, 0.2802", "0.1903, 0.2903", "0.2004, 0.3004");
        }
        cell_fall (load_by_slew) {
          values ("0.1601, 0.2601", "0.1702, 0.2702", "0.1803, 0.2803", "0.1904, 0.2904");
        }
      }
    }
  }
  cell (obp_case_dff) {
    area : 48.9888;
    ff (IQ, IQN) {
      clear : "!RESET_B";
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
        cell_rise (delay_template) {
          values ("0.2011, 0.2122, 0.2233, 0.2544", \
                  "0.3011, 0.3122, 0.3233, 0.3544", \
                  "0.4011, 0.4122, 0.4233, 0.4544", \
                  "0.5011, 0.5122, 0.5233, 0.5544");
        }
        cell_fall (delay_template) {
          values ("0.1911, 0.2021, 0.2131, 0.2441", \
                  "0.2911, 0.3021, 0.3131, 0.3441", \
                  "0.3911, 0.4021, 0.4131, 0.4441", \
                  "0.4911, 0.5021, 0.5131, 0.5441");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ("0.1511, 0.1622, 0.1733, 0.2044", \
                  "0.2511, 0.2622, 0.2733, 0.3044", \
                  "0.3511, 0.3622, 0.3733, 0.4044", \
                  "0.4511, 0.4622, 0.4733, 0.5044");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("0.2311, 0.2422, 0.2533, 0.2844", \
                  "0.3311, 0.3422, 0.3533, 0.3844", \
                  "0.4311, 0.4422, 0.4533, 0.4844", \
                  "0.5311, 0.5422, 0.5533, 0.5844");
        }
        cell_fall (delay_template) {
          values ("0.2211, 0.2322, 0.2433, 0.2744", \
                  "0.3211, 0.3322, 0.3433, 0.3744", \
                  "0.4211, 0.4322, 0.4433, 0.4744", \
                  "0.5211, 0.5322, 0.5433, 0.5744");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_rise (delay_template) {
          values ("0.1711, 0.1822, 0.1933, 0.2244", \
                  "0.2711, 0.2822, 0.2933, 0.3244", \
                  "0.3711, 0.3822, 0.3933, 0.4244", \
                  "0.4711, 0.4822, 0.4933, 0.5244");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          values ("0.0911, 0.1022, 0.1133");
        }
        fall_constraint (width_template) {
          values ("0.1011, 0.1122, 0.1233");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ("0.0511, 0.0422, 0.0333", \
                  "0.0722, 0.0633, 0.0544", \
                  "0.0933, 0.0844, 0.0755");
        }
        fall_constraint (constraint_template) {
          values ("0.0611, 0.0522, 0.0433", \
                  "0.0822, 0.0733, 0.0644", \
                  "0.1033, 0.0944, 0.0855");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ("-0.0211, -0.0122, -0.0033", \
                  "-0.0322, -0.0233, -0.0144", \
                  "-0.0433, -0.0344, -0.0255");
        }
        fall_constraint (constraint_template) {
          values ("-0.0111, -0.0022, 0.0067", \
                  "-0.0222, -0.0133, -0.0044", \
                  "-0.0333, -0.0244, -0.0155");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      min_pulse_width_low : 0.1211;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ("0.0811, 0.0722, 0.0633", \
                  "0.0922, 0.0833, 0.0744", \
                  "0.1033, 0.0944, 0.0855");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ("-0.0311, -0.0222, -0.0133", \
                  "-0.0422, -0.0333, -0.0244", \
                  "-0.0533, -0.0444, -0.0355");
        }
      }
    }
  }
}
