/* base.lib with a normalized_driver_waveform */
library (base) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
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
  cell (inv_a) {
    area : 3.6288;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        /* entries all differ */
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0123, 0.0456, 0.2871", \
                  "0.0312, 0.0688, 0.3192", \
                  "0.1034, 0.1575, 0.4413");
        }
        rise_transition (delay_3x3) {
          values ("0.011, 0.052, 0.431", \
                  "0.036, 0.073, 0.447", \
                  "0.118, 0.162, 0.498");
        }
        cell_fall (delay_3x3) {
          values ("0.0101, 0.0377, 0.2412", \
                  "0.0277, 0.0593, 0.2705", \
                  "0.0918, 0.1366, 0.3811");
        }
        fall_transition (delay_3x3) {
          values ("0.009, 0.041, 0.352", \
                  "0.031, 0.061, 0.366", \
                  "0.102, 0.139, 0.409");
        }
      }
    }
  }
  cell (buf_b) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.051, 0.072, 0.281", \
                  "0.077, 0.101, 0.312", \
                  "0.152, 0.183, 0.404");
        }
        rise_transition (delay_3x3) {
          values ("0.013, 0.049, 0.425", \
                  "0.028, 0.061, 0.433", \
                  "0.076, 0.104, 0.461");
        }
        cell_fall (delay_3x3) {
          values ("0.048, 0.066, 0.242", \
                  "0.081, 0.099, 0.276", \
                  "0.171, 0.193, 0.371");
        }
        fall_transition (delay_3x3) {
          values ("0.012, 0.040, 0.349", \
                  "0.025, 0.052, 0.357", \
                  "0.069, 0.092, 0.383");
        }
      }
    }
  }
}
