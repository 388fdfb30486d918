library (garbled) {
  cell (sg13g2_a221oi_1) {
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|(B1&B2)|C1)";
      timing () {
        related_pin : "C1";
        when : "!A1&&(!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
      }
    }
  }
}
