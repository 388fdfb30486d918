/* the waveform of nanosecond.lib in ps, its indices taken from its template */
library (picosecond) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (waveform_100ps) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("100");
    index_2 ("0, 0.1, 0.2, 0.5, 0.8, 0.9, 1");
  }
  normalized_driver_waveform (waveform_100ps) {
    values ("0, 21, 36, 83, 136, 162, 210");
  }
}
