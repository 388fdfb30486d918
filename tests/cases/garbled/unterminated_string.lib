library (string) {
  time_unit : "1ns";
  cell (first) {
    pin (A) {
      direction : "input;
    }
    pin (B) {
      direction : "input";
    }
  }
}
