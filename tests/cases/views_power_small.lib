/* Liberty part for the views tests: internal power over input slew alone */
  cell (nand2_power) {
    area : 5.0;
    cell_leakage_power : 10.0;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.12, 0.32", \
                  "0.22, 0.52");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_SLEW_2) {
          index_1 ("0.1, 0.3");
          values ("2.0, 6.0");
        }
        fall_power (POWER_SLEW_2) {
          index_1 ("0.1, 0.3");
          values ("7.0, 3.0");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
