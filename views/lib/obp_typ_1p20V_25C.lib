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
  /* run: char obp_dly_1/typ_1p20V_25C netlist ed6c192983d8 ngspice-45 */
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
            "0.316565, 0.395406, 0.439302, 0.629951, 1.15854", \
            "0.364714, 0.443539, 0.487449, 0.678091, 1.20668", \
            "0.430789, 0.509507, 0.553442, 0.744086, 1.27267", \
            "0.487008, 0.565882, 0.609796, 0.800438, 1.32902", \
            "0.570335, 0.649375, 0.693292, 0.883968, 1.41253" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0314756, 0.110108, 0.169581, 0.442608, 1.20948", \
            "0.0315658, 0.110091, 0.169558, 0.442589, 1.20947", \
            "0.0321186, 0.109938, 0.169478, 0.442612, 1.20948", \
            "0.0316858, 0.110118, 0.169572, 0.442585, 1.20947", \
            "0.031794, 0.110222, 0.169638, 0.442636, 1.20947" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.318985, 0.382696, 0.417003, 0.568106, 0.988625", \
            "0.366324, 0.430115, 0.464448, 0.615551, 1.03607", \
            "0.422691, 0.486417, 0.520693, 0.671817, 1.09233", \
            "0.463906, 0.527605, 0.56188, 0.712992, 1.13352", \
            "0.513271, 0.577085, 0.611391, 0.762484, 1.18301" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0362286, 0.0808056, 0.124292, 0.32737, 0.896958", \
            "0.0361682, 0.0806665, 0.124281, 0.327368, 0.89696", \
            "0.0358681, 0.0807443, 0.124241, 0.327344, 0.896957", \
            "0.0358678, 0.0807684, 0.124308, 0.327337, 0.896959", \
            "0.0363517, 0.0808174, 0.12432, 0.327363, 0.896958" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0162807, 0.0164342, 0.0165029, 0.0166137, 0.0166689", \
            "0.0162267, 0.0163799, 0.0164487, 0.0165594, 0.0166146", \
            "0.0176907, 0.0178436, 0.0179118, 0.0180224, 0.0180778", \
            "0.0201268, 0.0202781, 0.0203466, 0.0204577, 0.0205133", \
            "0.025403, 0.0255493, 0.0256172, 0.0257284, 0.0257856" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0221144, 0.022136, 0.0222023, 0.0223103, 0.0223604", \
            "0.0221507, 0.0221712, 0.0222381, 0.0223451, 0.0223955", \
            "0.0236105, 0.0236303, 0.0236967, 0.0238035, 0.0238543", \
            "0.026013, 0.0260319, 0.0260978, 0.0262045, 0.0262557", \
            "0.0312313, 0.0312484, 0.0313132, 0.0314198, 0.0314717" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00322047;
      rise_capacitance : 0.00322024;
      fall_capacitance : 0.0032207;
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
