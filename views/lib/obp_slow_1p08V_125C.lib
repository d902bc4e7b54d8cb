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
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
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
  /* run: char obp_dly_1/slow_1p08V_125C netlist ecb786ffd62b ngspice-45 */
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
            "0.535081, 0.660726, 0.729765, 1.02862, 1.8569", \
            "0.595746, 0.721404, 0.790435, 1.08928, 1.91757", \
            "0.690545, 0.81617, 0.88521, 1.18405, 2.01233", \
            "0.881741, 1.00752, 1.07655, 1.37541, 2.2037" \
          );
        }
        rise_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0513844, 0.172288, 0.263878, 0.685523, 1.87063", \
            "0.0512232, 0.172316, 0.26389, 0.685519, 1.87063", \
            "0.05159, 0.172231, 0.263894, 0.685516, 1.87063", \
            "0.0513087, 0.172398, 0.2639, 0.685525, 1.87063" \
          );
        }
        cell_fall (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.634839, 0.746876, 0.803773, 1.05605, 1.75934", \
            "0.69562, 0.807656, 0.864557, 1.11684, 1.82012", \
            "0.781718, 0.89372, 0.950605, 1.20289, 1.90618", \
            "0.924437, 1.0364, 1.09329, 1.34555, 2.04885" \
          );
        }
        fall_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0737206, 0.135512, 0.206586, 0.543105, 1.48801", \
            "0.07377, 0.135554, 0.206573, 0.543114, 1.488", \
            "0.073757, 0.135562, 0.206576, 0.543119, 1.488", \
            "0.0738094, 0.135575, 0.206546, 0.543128, 1.488" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0132377, 0.0133816, 0.013436, 0.0135224, 0.0135632", \
            "0.013044, 0.0131879, 0.0132423, 0.0133287, 0.0133695", \
            "0.0135177, 0.0136612, 0.0137156, 0.013802, 0.013843", \
            "0.0164929, 0.0166348, 0.0166889, 0.0167756, 0.0168171" \
          );
        }
        fall_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0178109, 0.0177457, 0.0177908, 0.0178815, 0.0179296", \
            "0.0176578, 0.0175929, 0.0176377, 0.0177284, 0.0177767", \
            "0.0180883, 0.0180228, 0.0180674, 0.0181578, 0.0182063", \
            "0.0209015, 0.0208353, 0.0208791, 0.0209687, 0.0210177" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00291745;
      rise_capacitance : 0.00291746;
      fall_capacitance : 0.00291744;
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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.2844, 0.4329, 0.5117, 0.6454" \
          );
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.2414, 0.3031, 0.3672, 0.5015" \
          );
        }
      }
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
