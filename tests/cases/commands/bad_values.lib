/* a values table with a garbled entry, which parses but cannot be scaled */
library (bad_values) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv_a) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.0123");
        }
        cell_rise (delay_2x2) {
          values ("0.0123, 0.0456x", \
                  "0.0312, 0.0688");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
