// Delay chain with a fast reset and one register, for block/chain.tcl
module chain_case(grant_a, grant_b, data, q);
  input grant_a, grant_b, data;
  output q;
  wire grant_any, grant_reset, delay_1, delay_2, delay_3, counter_clock;
  sg13g2_or2_1 grant_gate (.A(grant_a), .B(grant_b), .X(grant_any));
  sg13g2_buf_1 reset_buffer (.A(grant_any), .X(grant_reset));
  sg13g2_and2_1 chain_0 (.A(grant_reset), .B(grant_reset), .X(delay_1));
  sg13g2_and2_1 chain_1 (.A(delay_1), .B(grant_reset), .X(delay_2));
  sg13g2_and2_1 chain_2 (.A(delay_2), .B(grant_reset), .X(delay_3));
  sg13g2_and2_2 chain_3 (.A(delay_3), .B(grant_any), .X(counter_clock));
  sg13g2_dfrbpq_1 register (.D(data), .CLK(counter_clock), .RESET_B(grant_b), .Q(q));
endmodule
