/* other.lib with the waveform of waveform_base.lib written differently */
library (other) {
  delay_model : table_lookup;
  capacitive_load_unit (1000, ff);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 5e1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  default_max_transition : 2.0;
  default_max_fanout : 8;
  operating_conditions (typical) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.20, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1.0");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (waveform_100ps) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.100");
    index_2 ("0.0, 0.10, 0.20, 0.50, 0.80, 0.90, 1.0");
  }
  normalized_driver_waveform (waveform_100ps) {
    values ("0.0, 0.0210, 0.0360, 0.0830, 0.1360, 0.1620, 0.2100");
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
  cell (nand_c) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.021, 0.301", \
                  "0.118, 0.452");
        }
        rise_transition (delay_2x2) {
          values ("0.017, 0.462", \
                  "0.121, 0.503");
        }
        cell_fall (delay_2x2) {
          values ("0.019, 0.262", \
                  "0.101, 0.391");
        }
        fall_transition (delay_2x2) {
          values ("0.013, 0.371", \
                  "0.097, 0.412");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.024, 0.311", \
                  "0.124, 0.463");
        }
        rise_transition (delay_2x2) {
          values ("0.019, 0.468", \
                  "0.126, 0.507");
        }
        cell_fall (delay_2x2) {
          values ("0.022, 0.271", \
                  "0.106, 0.398");
        }
        fall_transition (delay_2x2) {
          values ("0.015, 0.378", \
                  "0.099, 0.417");
        }
      }
    }
  }
}
