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
  lu_table_template (delay_4x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
  }
  power_lut_template (power_4x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
  }
  /* run: char obp_dly_1/typ_1p20V_25C netlist b009af9d96be ngspice-45 */
  cell (obp_dly_1) {
    area : 23.5872;
    cell_leakage_power : 186.7283;
    leakage_power () {
      value : 235.5031;
      when : "!A";
    }
    leakage_power () {
      value : 137.9535;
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
            "0.56892, 0.651348, 0.694939, 0.885051, 1.41336", \
            "0.609768, 0.692128, 0.735705, 0.925847, 1.45412", \
            "0.669047, 0.751406, 0.79498, 0.985121, 1.51339", \
            "0.801604, 0.884176, 0.927757, 1.11786, 1.64616" \
          );
        }
        rise_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0403409, 0.113843, 0.171783, 0.4439, 1.21045", \
            "0.0401354, 0.113824, 0.171798, 0.443933, 1.21045", \
            "0.0400983, 0.113821, 0.171813, 0.444031, 1.21045", \
            "0.0406485, 0.113871, 0.171892, 0.443921, 1.21045" \
          );
        }
        cell_fall (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "1.04102, 1.13348, 1.17314, 1.32823, 1.74916", \
            "1.0805, 1.17288, 1.21255, 1.36767, 1.78862", \
            "1.12138, 1.21374, 1.25341, 1.40852, 1.82945", \
            "1.18366, 1.27596, 1.3156, 1.47069, 1.89162" \
          );
        }
        fall_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0626031, 0.113221, 0.15061, 0.340297, 0.905691", \
            "0.062606, 0.11322, 0.150614, 0.340296, 0.90569", \
            "0.06256, 0.113221, 0.150521, 0.340343, 0.905694", \
            "0.0625803, 0.113121, 0.15066, 0.340306, 0.905688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0096128, 0.0096385, 0.009699, 0.0098298, 0.0099088", \
            "0.0096075, 0.0096329, 0.0096933, 0.009824, 0.009903", \
            "0.0111264, 0.0111512, 0.0112116, 0.0113428, 0.0114212", \
            "0.0188882, 0.0189098, 0.0189694, 0.0190989, 0.0191788" \
          );
        }
        fall_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0158145, 0.0151149, 0.0150505, 0.015051, 0.0151406", \
            "0.0158659, 0.0151648, 0.0151014, 0.0151002, 0.015189", \
            "0.0173338, 0.0166317, 0.0165679, 0.0165655, 0.0166528", \
            "0.0249636, 0.0242599, 0.0241955, 0.0241905, 0.0242757" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00322162;
      rise_capacitance : 0.00322147;
      fall_capacitance : 0.00322176;
    }
  }
}
