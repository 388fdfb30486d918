library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.011, 0.021, 0.061", "0.023, 0.034, 0.075");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.012, 0.025, 0.081", "0.022, 0.036, 0.093");
        }
        ocv_sigma_cell_rise (delay_template_2x3) {
          sigma_type : early;
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.001, 0.002, 0.004", "0.0015, 0.0025, 0.0045");
        }
        ocv_sigma_cell_rise (delay_template_2x3) {
          sigma_type : late;
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0011, 0.0021, 0.0041", "0.0016, 0.0026, 0.0046");
        }
        ocv_sigma_rise_transition (delay_template_2x3) {
          sigma_type : early;
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.005, 0.05");
          values ("0.001, 0.002, 0.004", "0.0015, 0.0025, 0.0045");
        }
        ocv_sigma_rise_transition (delay_template_2x3) {
          sigma_type : late;
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0011, 0.0021, 0.0041", "0.0016, 0.0026, 0.0046");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.009, 0.018, 0.052", "0.019, 0.029, 0.066");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.010, 0.021, 0.071", "0.019, 0.031, 0.083");
        }
      }
    }
  }
}
