/* Block comment before the library.
   It spans two lines. */
// line comment before the library
library (comments) {
  /* block comment at the top of the body */
  time_unit : "1ns";
  // line comment between attributes
  capacitive_load_unit (1,pf);
  cell (buffer) { /* block comment after an opening brace */
    area : 5.4432; // line comment after a semicolon
    pin (A) {
      direction : input;
      /* a comment that holds "quotes", braces { } and ; */
    }
    // line comment that ends the cell
  }
}
// line comment after the library
/* block comment after the library */
