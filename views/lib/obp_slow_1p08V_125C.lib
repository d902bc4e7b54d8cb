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
  /* run: char obp_dly_1/slow_1p08V_125C netlist b009af9d96be ngspice-45 */
  cell (obp_dly_1) {
    area : 23.5872;
    cell_leakage_power : 705.2644;
    leakage_power () {
      value : 731.9017;
      when : "!A";
    }
    leakage_power () {
      value : 678.6271;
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
            "0.995739, 1.12867, 1.19729, 1.49523, 2.32292", \
            "1.04723, 1.1801, 1.24872, 1.54669, 2.37436", \
            "1.13224, 1.26512, 1.33374, 1.6317, 2.45936", \
            "1.3101, 1.44306, 1.51167, 1.80961, 2.6373" \
          );
        }
        rise_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.066816, 0.179778, 0.268581, 0.687988, 1.87239", \
            "0.0667452, 0.17979, 0.268586, 0.688007, 1.87239", \
            "0.066941, 0.179707, 0.268605, 0.688082, 1.87239", \
            "0.0669576, 0.179808, 0.268611, 0.688, 1.87239" \
          );
        }
        cell_fall (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "2.35851, 2.52017, 2.58659, 2.84507, 3.54854", \
            "2.41569, 2.57711, 2.64359, 2.9021, 3.60556", \
            "2.47984, 2.64103, 2.70749, 2.966, 3.66948", \
            "2.57466, 2.73573, 2.80218, 3.06068, 3.76415" \
          );
        }
        fall_transition (delay_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.119767, 0.195191, 0.254667, 0.566079, 1.50352", \
            "0.119842, 0.195182, 0.254687, 0.566152, 1.50351", \
            "0.119693, 0.1952, 0.254683, 0.566162, 1.50352", \
            "0.119702, 0.195187, 0.254691, 0.566171, 1.50354" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0077657, 0.0078281, 0.0078786, 0.0079841, 0.0080445", \
            "0.0075679, 0.0076302, 0.0076807, 0.0077859, 0.0078464", \
            "0.0080695, 0.0081317, 0.0081823, 0.0082877, 0.0083479", \
            "0.0110823, 0.0111437, 0.0111941, 0.0112992, 0.0113597" \
          );
        }
        fall_power (power_4x5) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0127326, 0.0121486, 0.0120778, 0.012029, 0.0120863", \
            "0.0125784, 0.0119933, 0.0119224, 0.0118739, 0.0119309", \
            "0.013011, 0.0124253, 0.0123543, 0.0123054, 0.0123612", \
            "0.0158308, 0.0152445, 0.0151734, 0.0151236, 0.0151774" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00310372;
      rise_capacitance : 0.00310376;
      fall_capacitance : 0.00310368;
    }
  }
}
