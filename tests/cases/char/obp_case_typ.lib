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
  lu_table_template (delay_5x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  power_lut_template (power_5x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  /* run: char obp_case_1/typ_1p20V_25C netlist 0123456789ab ngspice-45 */
  cell (obp_case_1) {
    area : 23.5872;
    cell_leakage_power : 199.875;
    leakage_power () {
      value : 212.5;
      when : "!A";
    }
    leakage_power () {
      value : 187.25;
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
        cell_rise (delay_5x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.557432, 0.755032, 1.11383, 2.11223", \
            "0.566792, 0.764392, 1.12319, 2.12159", \
            "0.57608, 0.77368, 1.13248, 2.13088", \
            "0.632096, 0.829696, 1.1885, 2.1869", \
            "0.856088, 1.05369, 1.41249, 2.41089" \
          );
        }
        rise_transition (delay_5x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.031626, 0.466346, 1.25571, 3.45219", \
            "0.032406, 0.467126, 1.25649, 3.45297", \
            "0.03318, 0.4679, 1.25726, 3.45374", \
            "0.037848, 0.472568, 1.26193, 3.45841", \
            "0.056514, 0.491234, 1.28059, 3.47707" \
          );
        }
        cell_fall (delay_5x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.988006, 1.14381, 1.42671, 2.21391", \
            "1.00439, 1.16019, 1.44309, 2.23029", \
            "1.02064, 1.17644, 1.45934, 2.24654", \
            "1.11867, 1.27447, 1.55737, 2.34457", \
            "1.51065, 1.66645, 1.94935, 2.73655" \
          );
        }
        fall_transition (delay_5x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.027169, 0.369929, 0.992309, 2.72415", \
            "0.027793, 0.370553, 0.992933, 2.72477", \
            "0.028412, 0.371172, 0.993552, 2.72539", \
            "0.032146, 0.374906, 0.997286, 2.72913", \
            "0.047079, 0.389839, 1.01222, 2.74406" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.010411, 0.010411, 0.010411, 0.010411", \
            "0.010458, 0.010458, 0.010458, 0.010458", \
            "0.010504, 0.010504, 0.010504, 0.010504", \
            "0.010784, 0.010784, 0.010784, 0.010784", \
            "0.011904, 0.011904, 0.011904, 0.011904" \
          );
        }
        fall_power (power_5x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00812, 0.00812, 0.00812, 0.00812", \
            "0.008206, 0.008206, 0.008206, 0.008206", \
            "0.008291, 0.008291, 0.008291, 0.008291", \
            "0.008805, 0.008805, 0.008805, 0.008805", \
            "0.010858, 0.010858, 0.010858, 0.010858" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00127;
      rise_capacitance : 0.00123;
      fall_capacitance : 0.00131;
    }
  }
}
