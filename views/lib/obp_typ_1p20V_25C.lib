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
  lu_table_template (delay_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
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
  power_lut_template (power_6x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
  }
  /* run: char obp_dly_1/typ_1p20V_25C netlist ba0fd80432be ngspice-45 */
  cell (obp_dly_1) {
    area : 36.288;
    cell_leakage_power : 173.7374;
    leakage_power () {
      value : 177.6947;
      when : "!A";
    }
    leakage_power () {
      value : 169.7801;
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
        cell_rise (delay_6x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.205243, 0.273825, 0.317042, 0.507135, 1.0356", \
            "0.234389, 0.302973, 0.346177, 0.536286, 1.06475", \
            "0.253263, 0.321764, 0.365002, 0.555093, 1.08355", \
            "0.318113, 0.386774, 0.429967, 0.620075, 1.14854", \
            "0.373414, 0.441904, 0.485154, 0.675258, 1.20373", \
            "0.453217, 0.522011, 0.565199, 0.755352, 1.28381" \
          );
        }
        rise_transition (delay_6x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0235362, 0.103968, 0.165504, 0.440643, 1.20795", \
            "0.0229564, 0.104, 0.165584, 0.440652, 1.20793", \
            "0.02345, 0.103897, 0.165501, 0.440654, 1.20795", \
            "0.0233739, 0.104, 0.165574, 0.440659, 1.20793", \
            "0.0232968, 0.103979, 0.165572, 0.440662, 1.20795", \
            "0.0235329, 0.104068, 0.165609, 0.440716, 1.20794" \
          );
        }
        cell_fall (delay_6x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.488383, 0.55572, 0.590288, 0.741529, 1.16211", \
            "0.516132, 0.583333, 0.617926, 0.769137, 1.18973", \
            "0.532695, 0.600034, 0.634654, 0.785859, 1.20643", \
            "0.583591, 0.651021, 0.685606, 0.836806, 1.25738", \
            "0.619606, 0.686989, 0.721555, 0.872757, 1.29334", \
            "0.661146, 0.728605, 0.763176, 0.914365, 1.33494" \
          );
        }
        fall_transition (delay_6x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0422194, 0.085179, 0.127311, 0.328829, 0.898272", \
            "0.0420948, 0.0851963, 0.127299, 0.328863, 0.898277", \
            "0.0418416, 0.0852086, 0.127406, 0.328873, 0.898276", \
            "0.0418434, 0.0851212, 0.127423, 0.328881, 0.898269", \
            "0.04222, 0.0851975, 0.127336, 0.328832, 0.898276", \
            "0.0421554, 0.0852056, 0.12742, 0.328855, 0.898262" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_6x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0131877, 0.0134829, 0.0135502, 0.013627, 0.0136511", \
            "0.0130201, 0.0133166, 0.0133838, 0.0134605, 0.0134848", \
            "0.0131342, 0.0134299, 0.0134971, 0.0135738, 0.0135981", \
            "0.0145892, 0.0148828, 0.0149501, 0.0150272, 0.0150523", \
            "0.0170077, 0.0172987, 0.0173654, 0.0174442, 0.0174708", \
            "0.0222575, 0.0225376, 0.022604, 0.0226866, 0.0227166" \
          );
        }
        fall_power (power_6x5) {
          index_1 ("0.0186, 0.0966, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.108, 0.3");
          values ( \
            "0.0189765, 0.0187459, 0.0187801, 0.0188934, 0.0189693", \
            "0.0188849, 0.0186532, 0.0186884, 0.0188003, 0.0188765", \
            "0.0190241, 0.0187922, 0.0188273, 0.0189392, 0.0190154", \
            "0.0205309, 0.0202978, 0.0203323, 0.0204433, 0.0205196", \
            "0.0229779, 0.0227448, 0.022779, 0.022889, 0.0229658", \
            "0.0282672, 0.0280314, 0.0280646, 0.0281731, 0.0282502" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00322061;
      rise_capacitance : 0.00322059;
      fall_capacitance : 0.00322062;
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
