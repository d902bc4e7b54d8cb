/* written by python -m obpulse.liberty from characterisation results, do not edit */
library (obp_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (obp_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : obp_typ_1p20V_25C;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039, 0.048");
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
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
  power_lut_template (power_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039, 0.048");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
  }
  /* run: char obp_dly_1/typ_1p20V_25C netlist ecb786ffd62b ngspice-45 */
  cell (obp_dly_1) {
    area : 47.1744;
    cell_leakage_power : 216.1227;
    leakage_power () {
      value : 168.4263;
      when : "!A";
    }
    leakage_power () {
      value : 263.8191;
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.316045, 0.394883, 0.438785, 0.629431, 1.15802", \
            "0.363791, 0.44259, 0.486511, 0.67715, 1.20573", \
            "0.429126, 0.507945, 0.551861, 0.742509, 1.27109", \
            "0.485063, 0.563867, 0.607805, 0.798445, 1.32702", \
            "0.567865, 0.646822, 0.690769, 0.881441, 1.41" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0314399, 0.110107, 0.169575, 0.442602, 1.20948", \
            "0.0317756, 0.110056, 0.169529, 0.442586, 1.20947", \
            "0.0319318, 0.10998, 0.169542, 0.442621, 1.20947", \
            "0.0320453, 0.110014, 0.169496, 0.442604, 1.20946", \
            "0.0322469, 0.110103, 0.169548, 0.442643, 1.20947" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.318317, 0.382065, 0.416379, 0.567481, 0.988", \
            "0.365236, 0.429051, 0.463374, 0.61448, 1.03499", \
            "0.421179, 0.484774, 0.519062, 0.670168, 1.09069", \
            "0.461909, 0.525545, 0.559838, 0.710939, 1.13146", \
            "0.510645, 0.574527, 0.608843, 0.759939, 1.18046" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0362644, 0.0807763, 0.124298, 0.327376, 0.896977", \
            "0.0359007, 0.0805415, 0.124241, 0.327361, 0.89696", \
            "0.0359739, 0.0808207, 0.124261, 0.327327, 0.89695", \
            "0.0361372, 0.0808275, 0.124283, 0.327361, 0.896959", \
            "0.0359629, 0.0805767, 0.124261, 0.327353, 0.89696" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0163407, 0.016494, 0.0165628, 0.0166735, 0.0167287", \
            "0.0163131, 0.0164662, 0.016535, 0.0166457, 0.0167009", \
            "0.0177879, 0.017941, 0.0180092, 0.0181198, 0.0181752", \
            "0.0202309, 0.0203821, 0.0204506, 0.0205617, 0.0206173", \
            "0.0255143, 0.0256605, 0.0257284, 0.0258396, 0.0258968" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0219031, 0.0219247, 0.0219909, 0.0220989, 0.0221491", \
            "0.0219603, 0.0219808, 0.0220478, 0.0221548, 0.0222052", \
            "0.0234302, 0.0234499, 0.0235163, 0.0236231, 0.0236739", \
            "0.0258388, 0.0258577, 0.0259235, 0.0260302, 0.0260814", \
            "0.0310638, 0.031081, 0.0311458, 0.0312524, 0.0313044" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00303571;
      rise_capacitance : 0.00303547;
      fall_capacitance : 0.00303594;
    }
  }
  /* run: char obp_pgen_1/typ_1p20V_25C netlist 24e064a02641 ngspice-45 */
  /* The rise_power of P from CLK is the energy of the whole pulse, from the rising CLK
     edge until P has fallen and settled, less leakage over that time and the load's CV2. Its
     fall_power is 0. The falling CLK edge moves no output, and its energy is the fall_power of
     pin CLK. */
  cell (obp_pgen_1) {
    area : 29.0304;
    cell_leakage_power : 355.5657;
    leakage_power () {
      value : 278.7623;
      when : "!CLK";
    }
    leakage_power () {
      value : 432.3692;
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
        cell_rise (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0816196, 0.116805, 0.135349, 0.145412", \
            "0.114225, 0.149362, 0.1679, 0.177978", \
            "0.143006, 0.178694, 0.197305, 0.207398", \
            "0.183822, 0.223271, 0.242537, 0.252841" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0290024, 0.0589537, 0.0799515, 0.0923999", \
            "0.0290634, 0.0594297, 0.0803862, 0.0926054", \
            "0.0315755, 0.0602433, 0.0809073, 0.0933347", \
            "0.0398617, 0.0668522, 0.0859878, 0.0977581" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.237269, 0.32395, 0.364735, 0.385412", \
            "0.269091, 0.355808, 0.396548, 0.417195", \
            "0.297436, 0.384817, 0.425624, 0.446278", \
            "0.342948, 0.430448, 0.471417, 0.492143" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0323782, 0.0555688, 0.0708747, 0.080124", \
            "0.0324899, 0.0556505, 0.0710915, 0.0799261", \
            "0.0324347, 0.0557389, 0.0707773, 0.0802307", \
            "0.0329901, 0.0557489, 0.0711715, 0.0801339" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0285414, 0.0302222, 0.0295254, 0.0283288", \
            "0.0283101, 0.0297983, 0.0290273, 0.0277969", \
            "0.0282328, 0.0296107, 0.0287952, 0.0275447", \
            "0.0278463, 0.0294089, 0.0286409, 0.0274003" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00298439;
      rise_capacitance : 0.00298429;
      fall_capacitance : 0.0029845;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.1765, 0.2945, 0.3578, 0.4609" \
          );
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.1492, 0.2078, 0.2742, 0.382" \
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
            "0.0082666, 0.0081822, 0.0081675, 0.0081965" \
          );
        }
      }
    }
  }
}
