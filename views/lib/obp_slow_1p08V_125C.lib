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
  /* run: char obp_dly_1/slow_1p08V_125C netlist ba0fd80432be ngspice-45 */
  cell (obp_dly_1) {
    area : 36.288;
    cell_leakage_power : 929.3016;
    leakage_power () {
      value : 946.6675;
      when : "!A";
    }
    leakage_power () {
      value : 911.9356;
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
            "0.349872, 0.457956, 0.525711, 0.823612, 1.6517", \
            "0.410983, 0.519034, 0.586799, 0.884704, 1.71279", \
            "0.505711, 0.613864, 0.681605, 0.979508, 1.8076", \
            "0.583982, 0.692064, 0.759821, 1.05773, 1.88583", \
            "0.696066, 0.804214, 0.871963, 1.16988, 1.99798" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0362255, 0.161604, 0.25662, 0.681953, 1.86781", \
            "0.0362115, 0.161546, 0.256658, 0.681954, 1.86781", \
            "0.0365213, 0.161642, 0.256671, 0.681968, 1.86782", \
            "0.0362588, 0.161535, 0.256659, 0.681973, 1.86782", \
            "0.0364207, 0.161604, 0.256654, 0.681953, 1.86781" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "1.04097, 1.15714, 1.21443, 1.46665, 2.16998", \
            "1.09945, 1.21561, 1.27289, 1.52511, 2.22845", \
            "1.17981, 1.29599, 1.35327, 1.60548, 2.30881", \
            "1.23753, 1.35366, 1.41094, 1.66314, 2.36647", \
            "1.30784, 1.42402, 1.4813, 1.73349, 2.43682" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0843317, 0.143494, 0.21212, 0.545759, 1.49031", \
            "0.0843836, 0.143511, 0.212113, 0.545749, 1.49031", \
            "0.0843177, 0.143486, 0.21212, 0.545835, 1.49031", \
            "0.0844013, 0.143511, 0.21212, 0.545832, 1.49031", \
            "0.0843869, 0.143443, 0.212114, 0.545766, 1.49031" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0107822, 0.0110237, 0.0110766, 0.0111358, 0.011151", \
            "0.0105669, 0.0108085, 0.0108613, 0.0109205, 0.0109358", \
            "0.0110271, 0.0112667, 0.0113193, 0.0113788, 0.0113945", \
            "0.0119228, 0.0121621, 0.0122146, 0.0122744, 0.0122908", \
            "0.0139602, 0.0141961, 0.0142482, 0.0143093, 0.0143272" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0154755, 0.0152015, 0.0152057, 0.0152776, 0.0153479", \
            "0.0153014, 0.0150274, 0.0150314, 0.0151032, 0.0151737", \
            "0.0157445, 0.0154702, 0.0154741, 0.0155458, 0.0156158", \
            "0.0166108, 0.0163363, 0.0163401, 0.0164112, 0.016481", \
            "0.0186134, 0.0183377, 0.0183412, 0.0184111, 0.0184809" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00310234;
      rise_capacitance : 0.00310236;
      fall_capacitance : 0.00310232;
    }
  }
  /* run: char obp_pgen_1/slow_1p08V_125C netlist 3d36234cee3b ngspice-45 */
  /* The rise_power of P from CLK is the energy of the whole pulse, from the rising CLK
     edge until P has fallen and settled, less leakage over that time and the load's CV2. Its
     fall_power is 0. The falling CLK edge moves no output, and its energy is the fall_power of
     pin CLK. */
  cell (obp_pgen_1) {
    area : 30.8448;
    cell_leakage_power : 1401.9772;
    leakage_power () {
      value : 1325.3686;
      when : "!CLK";
    }
    leakage_power () {
      value : 1478.5857;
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
            "0.135887, 0.199829, 0.231757, 0.248909", \
            "0.169452, 0.233784, 0.265905, 0.283153", \
            "0.201472, 0.265749, 0.297946, 0.315232", \
            "0.258327, 0.324619, 0.357051, 0.374408" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0471888, 0.099043, 0.13399, 0.154325", \
            "0.0476244, 0.0999122, 0.134818, 0.15511", \
            "0.0480475, 0.100498, 0.13515, 0.155475", \
            "0.0538689, 0.103121, 0.136878, 0.156862" \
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
            "0.402502, 0.574091, 0.65567, 0.697447", \
            "0.434356, 0.606635, 0.688319, 0.730076", \
            "0.46578, 0.638144, 0.719874, 0.761636", \
            "0.522482, 0.696777, 0.778708, 0.820512" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0553749, 0.112986, 0.152786, 0.17652", \
            "0.0554793, 0.113091, 0.15285, 0.176682", \
            "0.0555026, 0.113045, 0.152964, 0.176707", \
            "0.0555242, 0.113037, 0.152996, 0.176722" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039, 0.048");
          values ( \
            "0.0193052, 0.0209687, 0.0205417, 0.0197219", \
            "0.0190877, 0.0206999, 0.0202511, 0.0194121", \
            "0.0190024, 0.0205301, 0.0200691, 0.0192248", \
            "0.0188857, 0.0203759, 0.0199017, 0.0190526" \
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
      capacitance : 0.00295763;
      rise_capacitance : 0.00295737;
      fall_capacitance : 0.00295789;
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
            "0.0062877, 0.0062262, 0.0062051, 0.0061899" \
          );
        }
      }
    }
  }
}
