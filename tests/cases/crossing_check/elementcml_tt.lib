/* hand-made case of the crossing check, not a characterised library */
library (elementcml_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.006, 0.024");
  }
  cell (CML_BUF_X1) {
    area : 79.3764;
    cell_leakage_power : 29580;
    pin (A_P) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y_P) {
      direction : output;
      function : "A_P";
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.060, 0.1005, 0.140", \
                  "0.070, 0.110, 0.150", \
                  "0.110, 0.150, 0.210");
        }
        cell_fall (delay_3x3) {
          values ("0.050, 0.0796, 0.110", \
                  "0.060, 0.090, 0.120", \
                  "0.090, 0.120, 0.170");
        }
        rise_transition (delay_3x3) {
          values ("0.120, 0.2008, 0.400", \
                  "0.150, 0.230, 0.420", \
                  "0.250, 0.300, 0.500");
        }
        fall_transition (delay_3x3) {
          values ("0.100, 0.1596, 0.330", \
                  "0.120, 0.180, 0.350", \
                  "0.200, 0.240, 0.420");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.050, 0.0796, 0.110", \
                  "0.060, 0.090, 0.120", \
                  "0.090, 0.120, 0.170");
        }
        cell_fall (delay_3x3) {
          values ("0.060, 0.1005, 0.140", \
                  "0.070, 0.110, 0.150", \
                  "0.110, 0.150, 0.210");
        }
        rise_transition (delay_3x3) {
          values ("0.100, 0.1596, 0.330", \
                  "0.120, 0.180, 0.350", \
                  "0.200, 0.240, 0.420");
        }
        fall_transition (delay_3x3) {
          values ("0.120, 0.2008, 0.400", \
                  "0.150, 0.230, 0.420", \
                  "0.250, 0.300, 0.500");
        }
      }
    }
  }
}
