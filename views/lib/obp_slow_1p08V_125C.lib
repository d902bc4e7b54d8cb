/* written by python -m obpulse.liberty from characterisation results, do not edit */
library (obp_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (obp_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : obp_slow_1p08V_125C;
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.048");
  }
  lu_table_template (delay_4x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
  }
  power_lut_template (passive_4) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
  }
  power_lut_template (power_4x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.048");
  }
  power_lut_template (power_4x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
  }
  /* run: char obp_dly_1/slow_1p08V_125C netlist ed6c192983d8 ngspice-45 */
  cell (obp_dly_1) {
    area : 47.1744;
    cell_leakage_power : 1274.7196;
    leakage_power () {
      value : 1228.3953;
      when : "!A";
    }
    leakage_power () {
      value : 1321.0439;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.535979, 0.661636, 0.730662, 1.02952, 1.8578", \
            "0.597003, 0.722659, 0.791691, 1.09053, 1.91881", \
            "0.692779, 0.818432, 0.887477, 1.18633, 2.01461", \
            "0.885686, 1.0114, 1.08043, 1.37928, 2.20756" \
          );
        }
        rise_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0512642, 0.172311, 0.263865, 0.68552, 1.87063", \
            "0.0511375, 0.172326, 0.263874, 0.685512, 1.87063", \
            "0.05149, 0.172267, 0.263907, 0.685523, 1.87063", \
            "0.0516795, 0.172333, 0.26389, 0.685516, 1.87063" \
          );
        }
        cell_fall (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.635877, 0.747915, 0.804815, 1.05709, 1.76038", \
            "0.697055, 0.809065, 0.865971, 1.11825, 1.82154", \
            "0.784079, 0.896115, 0.95301, 1.20529, 1.90858", \
            "0.928287, 1.04032, 1.09719, 1.34946, 2.05276" \
          );
        }
        fall_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0737621, 0.135548, 0.206577, 0.543112, 1.488", \
            "0.0737869, 0.135564, 0.206533, 0.543124, 1.488", \
            "0.073765, 0.135542, 0.206582, 0.543108, 1.488", \
            "0.073784, 0.135575, 0.206586, 0.543115, 1.488" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0131957, 0.0133396, 0.0133939, 0.0134804, 0.0135212", \
            "0.0129782, 0.0131221, 0.0131765, 0.0132629, 0.0133037", \
            "0.0134431, 0.0135866, 0.013641, 0.0137274, 0.0137684", \
            "0.0164095, 0.0165515, 0.0166056, 0.0166923, 0.0167338" \
          );
        }
        fall_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0179902, 0.0179251, 0.0179702, 0.0180609, 0.018109", \
            "0.0178166, 0.0177517, 0.0177966, 0.0178873, 0.0179356", \
            "0.0182389, 0.0181736, 0.0182182, 0.0183085, 0.018357", \
            "0.0210418, 0.0209756, 0.0210194, 0.0211091, 0.021158" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00310225;
      rise_capacitance : 0.00310228;
      fall_capacitance : 0.00310223;
    }
  }
  /* run: char obp_pgen_1/slow_1p08V_125C netlist 24e064a02641 ngspice-45 */
  /* The rise_power of P from CLK is the energy of the whole pulse, from the rising CLK
     edge until P has fallen and settled, less leakage over that time and the load's CV2. Its
     fall_power is 0. The falling CLK edge moves no output, and its energy is the fall_power of
     pin CLK. */
  cell (obp_pgen_1) {
    area : 29.0304;
    cell_leakage_power : 1503.3459;
    leakage_power () {
      value : 1434.6479;
      when : "!CLK";
    }
    leakage_power () {
      value : 1572.044;
      when : "CLK";
    }
    pin (P) {
      direction : "output";
      pulse_clock : rise_triggered_high_pulse;
      min_capacitance : 0.001;
      max_capacitance : 0.048;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.048");
          values ( \
            "0.131142, 0.186688, 0.231593", \
            "0.16489, 0.220515, 0.265479", \
            "0.197499, 0.252989, 0.297977", \
            "0.255669, 0.312875, 0.358024" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.048");
          values ( \
            "0.0452791, 0.0924943, 0.144337", \
            "0.0453927, 0.0928377, 0.144745", \
            "0.0453407, 0.0930995, 0.144986", \
            "0.0516277, 0.0960428, 0.146396" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.048");
          values ( \
            "0.388888, 0.526624, 0.627019", \
            "0.421546, 0.55956, 0.659945", \
            "0.453752, 0.591685, 0.692041", \
            "0.511611, 0.651268, 0.75173" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.048");
          values ( \
            "0.0506083, 0.0882135, 0.127949", \
            "0.050587, 0.0883949, 0.128049", \
            "0.0508226, 0.0884621, 0.128177", \
            "0.0509838, 0.0884839, 0.128208" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.048");
          values ( \
            "0.0227234, 0.0241889, 0.0230577", \
            "0.022548, 0.0239565, 0.0227772", \
            "0.0224784, 0.0237847, 0.0225696", \
            "0.0223597, 0.0236225, 0.0223656" \
          );
        }
        fall_power (power_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.048");
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.0029194;
      rise_capacitance : 0.0029192;
      fall_capacitance : 0.00291961;
      internal_power () {
        rise_power (passive_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0, 0, 0, 0" \
          );
        }
        fall_power (passive_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.0066659, 0.0066038, 0.0065805, 0.0065619" \
          );
        }
      }
    }
  }
}
