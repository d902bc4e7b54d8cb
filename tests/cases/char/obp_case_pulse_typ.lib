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
  default_max_transition : 0.3294;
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
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039");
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
    index_2 ("0.001, 0.0234, 0.039");
  }
  /* run: char obp_case_pgen/typ_1p20V_25C netlist 0123456789ab ngspice-45 */
  /* The rise_power of P from CLK is the energy of the whole pulse, from the rising CLK
     edge until P has fallen and settled, less leakage over that time and the load's CV2. Its
     fall_power is 0. The falling CLK edge moves no output, and its energy is the fall_power of
     pin CLK. */
  cell (obp_case_pgen) {
    area : 10.584;
    cell_leakage_power : 327.625;
    leakage_power () {
      value : 253.25;
      when : "!CLK";
    }
    leakage_power () {
      value : 402;
      when : "CLK";
    }
    pin (P) {
      direction : "output";
      pulse_clock : rise_triggered_high_pulse;
      min_capacitance : 0.001;
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.069666, 0.112226, 0.141866", \
            "0.093846, 0.136406, 0.166046", \
            "0.11784, 0.1604, 0.19004", \
            "0.166014, 0.208574, 0.238214" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.022544, 0.062864, 0.090944", \
            "0.025664, 0.065984, 0.094064", \
            "0.02876, 0.06908, 0.09716", \
            "0.034976, 0.075296, 0.103376" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.209222, 0.303302, 0.368822", \
            "0.230282, 0.324362, 0.389882", \
            "0.25118, 0.34526, 0.41078", \
            "0.293138, 0.387218, 0.452738" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.022474, 0.053834, 0.075674", \
            "0.022786, 0.054146, 0.075986", \
            "0.023096, 0.054456, 0.076296", \
            "0.023718, 0.055078, 0.076918" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.021107, 0.021107, 0.021107", \
            "0.020717, 0.020717, 0.020717", \
            "0.02033, 0.02033, 0.02033", \
            "0.019553, 0.019553, 0.019553" \
          );
        }
        fall_power (power_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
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
      capacitance : 0.004695;
      rise_capacitance : 0.00468;
      fall_capacitance : 0.00471;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.18674, 0.25694, 0.3266, 0.46646" \
          );
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          values ( \
            "0.14395, 0.20245, 0.2605, 0.37705" \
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
            "0.008406, 0.008429, 0.008452, 0.008499" \
          );
        }
      }
    }
  }
}
