/* Liberty part for the views tests: one cell group, no library group */
  cell (aoi21_small) {
    area : 7.5;
    cell_leakage_power : 12.5;
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "(A2 * !B)";
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.12, 0.32", \
                  "0.22, 0.52");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.45, 0.65", \
                  "0.55, 0.95");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        when : "(A1 * !B)";
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.13, 0.33", \
                  "0.23, 0.53");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.14, 0.34", \
                  "0.24, 0.54");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "(A1 * !A2)";
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.2, 0.4", \
                  "0.3, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.3, 0.5", \
                  "0.4, 0.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "(!A1 * !A2)";
        cell_rise (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.25, 0.45", \
                  "0.35, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0966, 0.2");
          index_2 ("0.0234, 0.1");
          values ("0.1, 0.3", \
                  "0.2, 0.5");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
