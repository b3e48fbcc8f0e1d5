library (small) {
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A*C)";
    }
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
  }
}
