/* logic of sg13g2_ebufn_2 for the sta logic tests, pins only */
library (sta_case_ebufn_2) {
  cell (sg13g2_ebufn_2) {
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A&!TE_B";
      three_state : "TE_B";
    }
  }
}
