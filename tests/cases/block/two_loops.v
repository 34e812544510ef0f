// Two loops through one NAND, for the loop cuts of block/sta.tcl
module two_loops(out);
  output out;
  wire out;
  wire loop_a;
  wire loop_b;
  sg13g2_nand2_1 gate (.A(loop_a), .B(loop_b), .Y(out));
  sg13g2_inv_1 stage_a (.A(out), .Y(loop_a));
  sg13g2_inv_1 stage_b (.A(out), .Y(loop_b));
endmodule
