/* a normalized_driver_waveform of 0.1 ns between the slew thresholds, in ns */
library (nanosecond) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.1");
    index_2 ("0, 0.1, 0.2, 0.5, 0.8, 0.9, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("0.1");
    index_2 ("0, 0.1, 0.2, 0.5, 0.8, 0.9, 1");
    values ("0, 0.021, 0.036, 0.083, 0.136, 0.162, 0.21");
  }
}
