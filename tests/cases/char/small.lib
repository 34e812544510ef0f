/* A small library for the Verilog generator's tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  cell (small_nand) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_first) {
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023" \
          );
        }
        cell_fall (slew_first) {
          index_1 ("0.02, 0.2");
          values ("0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (load_first) {
          values ("0.051, 0.061", "0.052, 0.062", "0.053, 0.063");
        }
        cell_fall (load_first) {
          values ("0.071, 0.081", "0.072, 0.082", "0.073, 0.083");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
