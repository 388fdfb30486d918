library (unclosed) {
  time_unit : "1ns";
  cell (first) {
    area : 1;
    pin (A) {
      direction : input;
  }
  cell (second) {
    area : 2;
  }
}
