library (stray) {
  time_unit : "1ns";
  cell (first) {
    area : 1;
    pin (A) {
      capacitance : 0.002@;
    }
  }
}
