/* comment before the library
   spanning two lines */
library (syntax) {
  time_unit : "1ps";  /* trailing comment */
  capacitive_load_unit (1,ff);
  area : 0.5
  cell (ONE) {
    pin (A) {
      direction : input;
    }
    values ( \
      "1, 2", \
      "3, 4" \
    );
    table : "L H : - : N , \
             H L : - : N ";
  }
}
