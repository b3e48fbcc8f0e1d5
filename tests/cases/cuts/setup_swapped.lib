/* A flip-flop with one setup table, for the cuts' setup reader tests. */
library (setup_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5");
    index_2 ("0.01, 0.5");
  }
  cell (flop) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.1, 0.05", "0.2, 0.15");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.1, 0.05", "0.2, 0.15");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
}
