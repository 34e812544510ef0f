/* Liberty with a short table and no capacitance on EN, for the cross-check tests */
library (crosscheck_case) {
  time_unit : "1ns";
  cell (sr_ring_stage_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&EN)";
      timing () {
        related_pin : "A";
        cell_rise (timing_7x7) {
          values ("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7", \
                  "0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7", \
                  "0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7", \
                  "0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7");
        }
      }
    }
  }
}
