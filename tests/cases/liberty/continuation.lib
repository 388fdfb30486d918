library (continuation) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  comment : "a quoted string that \
continues on a second line and holds an escaped \" quote";
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, \
1.0");
    index_2 ("0.001, 0.01");
  }
  cell (latch) {
    statetable ("D EN", "IQ") {
      table : "L H : - : L ,\
               H H : - : H ,\
               - L : - : N ";
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "EN";
        cell_rise (delay_3x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4", \
            "0.5, 0.6" \
          );
        }
        rise_transition (delay_3x2) {
          values ("0.01, 0.02", "0.03, 0.04", \
                  "0.05, 0.06");
        }
      }
    }
  }
}
