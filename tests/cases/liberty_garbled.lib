library (small) {
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
