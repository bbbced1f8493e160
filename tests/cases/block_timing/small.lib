/* Made-up Liberty for tests/test_block_timing.py, with values chosen for hand sums */
library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.002, 0.006");
  }
  cell (CML_BUF_X1) {
    area : 1;
    pin (A_P) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y_P) {
      direction : output;
      function : "A_P";
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.05, 0.09", "0.07, 0.13");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.1, 0.2", "0.15, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.04, 0.08", "0.06, 0.12");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.09, 0.19", "0.14, 0.29");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.045, 0.085", "0.065, 0.125");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.09, 0.19", "0.14, 0.29");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.055, 0.095", "0.075, 0.135");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006");
          values ("0.1, 0.2", "0.15, 0.3");
        }
      }
    }
  }
}
