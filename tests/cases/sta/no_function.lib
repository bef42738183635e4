/* output Y without a function */
library (sta_case_no_function) {
  cell (sg13g2_nor2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
  }
}
