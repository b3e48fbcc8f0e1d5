/* Small Liberty library for the kit reader's tests */
library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  cell (sg13g2_nand2_1) {
    area : 7.2;
    pin (Y) {
      direction : "output";
      function : "(A&B)'";
      timing () {
        related_pin : "A";
        values ("0.1, 0.2", \
                "0.3, 0.4");
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (sg13g2_xo_1) {
    pin (X) {
      direction : "output";
      function : "A^B|!C";
    }
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (C) { direction : "input"; }
  }
  cell (sg13g2_dff_1) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (D) { direction : "input"; }
    pin (CLK) { direction : "input"; }
  }
  cell (sg13g2_einv_2) {
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
    }
    pin (A) { direction : "input"; }
    pin (TE_B) { direction : "input"; }
  }
  cell (sg13g2_ha_1) {
    pin (S) {
      direction : "output";
      function : "A^B";
    }
    pin (CO) {
      direction : "output";
      function : "A*B";
    }
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
  }
}
