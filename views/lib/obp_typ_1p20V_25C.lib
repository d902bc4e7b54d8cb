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
  /* run: char obp_pgen_1/typ_1p20V_25C netlist 3d36234cee3b ngspice-45 */
  /* The rise_power of P from CLK is the energy of the whole pulse, from the rising CLK
     edge until P has fallen and settled, less leakage over that time and the load's CV2. Its
     fall_power is 0. The falling CLK edge moves no output, and its energy is the fall_power of
     pin CLK. */
  cell (obp_pgen_1) {
    area : 30.8448;
    cell_leakage_power : 323.529;
    leakage_power () {
      value : 229.4767;
      when : "!CLK";
    }
    leakage_power () {
      value : 417.5813;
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
            "0.083354, 0.123578, 0.143812, 0.154702", \
            "0.115524, 0.155782, 0.17613, 0.187086", \
            "0.143489, 0.184566, 0.205043, 0.216027", \
            "0.182916, 0.228224, 0.249534, 0.26081" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0296841, 0.0629365, 0.0851793, 0.0983355", \
            "0.0301764, 0.0633693, 0.0857436, 0.0989532", \
            "0.0326057, 0.0646092, 0.0865458, 0.0993935", \
            "0.0406042, 0.0710756, 0.0918049, 0.104056" \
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
            "0.242344, 0.349266, 0.398645, 0.423568", \
            "0.273285, 0.38047, 0.429901, 0.454793", \
            "0.301009, 0.408974, 0.458501, 0.48342", \
            "0.343888, 0.453352, 0.503538, 0.528687" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0350962, 0.0699471, 0.0937035, 0.10783", \
            "0.0352598, 0.0697519, 0.0937328, 0.108091", \
            "0.0351818, 0.0700114, 0.093811, 0.107943", \
            "0.0357087, 0.0699946, 0.0938334, 0.108193" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0241891, 0.026152, 0.0253315, 0.0240314", \
            "0.023901, 0.0256919, 0.0248251, 0.0234952", \
            "0.0238129, 0.0255115, 0.0246211, 0.0232812", \
            "0.0234429, 0.0253002, 0.0244729, 0.0231601" \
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
      capacitance : 0.0030244;
      rise_capacitance : 0.00302423;
      fall_capacitance : 0.00302457;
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
            "0.0077944, 0.0077146, 0.0077043, 0.0077377" \
          );
        }
      }
    }
  }
}
