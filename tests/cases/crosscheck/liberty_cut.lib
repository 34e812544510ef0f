/* Liberty cut short after its first lines, for the cross-check tests */
library (crosscheck_case) {
  time_unit : "1ns";
  cell (sr_ring_stage_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0025;
    }
  