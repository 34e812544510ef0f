// Ring-oscillator PUF tracker

`define REGISTER sg13g2_dfrbp_1

// One ring of 15 stages
module puf_ring (
  input enable,
  output tap
);

  (* keep, dont_touch = "true" *) wire enable_high;
  (* keep, dont_touch = "true" *) wire enable_stage;
  (* keep, dont_touch = "true" *) wire node_0, node_1, node_2, node_3, node_4, node_5, node_6;
  (* keep, dont_touch = "true" *) wire node_7, node_8, node_9, node_10, node_11, node_12, node_13;

  (* keep, dont_touch = "true" *) sg13g2_tiehi tie (.L_HI(enable_high));

  // Entry buffer
  // The router cannot join a drawn stub, so enable enters each ring
  // through a buffer at the same place beside its template.
  (* keep, dont_touch = "true" *) sg13g2_buf_1 enable_buffer (.A(enable), .X(enable_stage));

  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_0 (.A(tap), .EN(enable_stage), .Y(node_0));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_1 (.A(node_0), .EN(enable_high), .Y(node_1));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_2 (.A(node_1), .EN(enable_high), .Y(node_2));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_3 (.A(node_2), .EN(enable_high), .Y(node_3));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_4 (.A(node_3), .EN(enable_high), .Y(node_4));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_5 (.A(node_4), .EN(enable_high), .Y(node_5));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_6 (.A(node_5), .EN(enable_high), .Y(node_6));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_7 (.A(node_6), .EN(enable_high), .Y(node_7));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_8 (.A(node_7), .EN(enable_high), .Y(node_8));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_9 (.A(node_8), .EN(enable_high), .Y(node_9));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_10 (.A(node_9), .EN(enable_high), .Y(node_10));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_11 (.A(node_10), .EN(enable_high), .Y(node_11));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_12 (.A(node_11), .EN(enable_high), .Y(node_12));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_13 (.A(node_12), .EN(enable_high), .Y(node_13));
  (* keep, dont_touch = "true" *) sr_ring_stage_1 stage_14 (.A(node_13), .EN(enable_high), .Y(tap));

endmodule

// Tracker
module puf_tracker (
  input rst_n,
  input enable,
  output [5:0] test,
  output reg [5:0] stable,
  output reg response,
  output reg decided
);

  // Probed nets
  (* keep, dont_touch = "true" *) wire ring_a_tap;
  (* keep, dont_touch = "true" *) wire ring_b_tap;
  (* keep *) wire prescaled_a;
  (* keep *) wire prescaled_b;
  (* keep *) wire request_a;
  (* keep *) wire request_b;
  (* keep *) wire grant_a;
  (* keep *) wire grant_b;
  (* keep, dont_touch = "true" *) wire counter_clock;

  // Handshake nets
  (* keep *) wire run;
  (* keep *) wire run_n;
  (* keep *) wire ready;
  (* keep *) wire counter_clock_late;
  (* keep *) wire admit_a;
  (* keep *) wire admit_b;
  (* keep *) wire arbiter_request_a;
  (* keep *) wire arbiter_request_b;
  (* keep *) wire request_reset_a_n;
  (* keep *) wire request_reset_b_n;
  (* keep *) wire request_high_a;
  (* keep *) wire request_high_b;

  // Delay chain nets
  (* keep, dont_touch = "true" *) wire grant_any;
  (* keep, dont_touch = "true" *) wire grant_reset;
  (* keep, dont_touch = "true" *) wire delay_1, delay_2, delay_3;

  // Prescaler nets
  wire [2:0] prescaler_a_n;
  wire [2:0] prescaler_b_n;
  wire [1:0] prescaler_a;
  wire [1:0] prescaler_b;

  // Rings
  puf_ring ring_a (.enable(enable), .tap(ring_a_tap));
  puf_ring ring_b (.enable(enable), .tap(ring_b_tap));

  // Run reset
  assign run_n = rst_n & enable;
  assign run = ~run_n;

  // Prescalers, ripple divide by 8
  // The handshake loop runs twice for two events at once, so it must fit
  // a quarter of the prescaled period. With the fast-reset delay chain it
  // fits a quarter of 8 extracted ring periods at both corners, and
  // block/sta.tcl fails when it no longer does (doc/tracker.rst).
  (* keep, dont_touch = "true" *) `REGISTER prescale_a_0 (.D(prescaler_a_n[0]), .CLK(ring_a_tap), .RESET_B(run_n), .Q(prescaler_a[0]), .Q_N(prescaler_a_n[0]));
  (* keep, dont_touch = "true" *) `REGISTER prescale_a_1 (.D(prescaler_a_n[1]), .CLK(prescaler_a_n[0]), .RESET_B(run_n), .Q(prescaler_a[1]), .Q_N(prescaler_a_n[1]));
  (* keep, dont_touch = "true" *) `REGISTER prescale_a_2 (.D(prescaler_a_n[2]), .CLK(prescaler_a_n[1]), .RESET_B(run_n), .Q(prescaled_a), .Q_N(prescaler_a_n[2]));

  (* keep, dont_touch = "true" *) `REGISTER prescale_b_0 (.D(prescaler_b_n[0]), .CLK(ring_b_tap), .RESET_B(run_n), .Q(prescaler_b[0]), .Q_N(prescaler_b_n[0]));
  (* keep, dont_touch = "true" *) `REGISTER prescale_b_1 (.D(prescaler_b_n[1]), .CLK(prescaler_b_n[0]), .RESET_B(run_n), .Q(prescaler_b[1]), .Q_N(prescaler_b_n[1]));
  (* keep, dont_touch = "true" *) `REGISTER prescale_b_2 (.D(prescaler_b_n[2]), .CLK(prescaler_b_n[1]), .RESET_B(run_n), .Q(prescaled_b), .Q_N(prescaler_b_n[2]));

  // Request registers, cleared by their acknowledge
  (* keep, dont_touch = "true" *) sg13g2_tiehi request_tie_a (.L_HI(request_high_a));
  (* keep, dont_touch = "true" *) sg13g2_tiehi request_tie_b (.L_HI(request_high_b));

  (* keep, dont_touch = "true" *) `REGISTER request_register_a (.D(request_high_a), .CLK(prescaled_a), .RESET_B(request_reset_a_n), .Q(request_a), .Q_N());
  (* keep, dont_touch = "true" *) `REGISTER request_register_b (.D(request_high_b), .CLK(prescaled_b), .RESET_B(request_reset_b_n), .Q(request_b), .Q_N());

  // Handshake gates as kit cells
  // Synthesis must not restructure them: each edge here is an event.
  (* keep, dont_touch = "true" *) sg13g2_nor2_1 ready_gate (.A(counter_clock), .B(counter_clock_late), .Y(ready));
  (* keep, dont_touch = "true" *) sg13g2_buf_1 late_buffer (.A(counter_clock), .X(counter_clock_late));

  (* keep, dont_touch = "true" *) sg13g2_or2_1 admit_gate_a (.A(grant_a), .B(ready), .X(admit_a));
  (* keep, dont_touch = "true" *) sg13g2_or2_1 admit_gate_b (.A(grant_b), .B(ready), .X(admit_b));
  (* keep, dont_touch = "true" *) sg13g2_and2_1 request_gate_a (.A(request_a), .B(admit_a), .X(arbiter_request_a));
  (* keep, dont_touch = "true" *) sg13g2_and2_1 request_gate_b (.A(request_b), .B(admit_b), .X(arbiter_request_b));

  (* keep, dont_touch = "true" *) sr_arbiter_1 arbiter (.REQ_A(arbiter_request_a), .REQ_B(arbiter_request_b), .GNT_A(grant_a), .GNT_B(grant_b));

  // Acknowledge: grant and its clock pulse, or the run reset
  (* keep, dont_touch = "true" *) sg13g2_a21oi_1 acknowledge_a (.A1(grant_a), .A2(counter_clock), .B1(run), .Y(request_reset_a_n));
  (* keep, dont_touch = "true" *) sg13g2_a21oi_1 acknowledge_b (.A1(grant_b), .A2(counter_clock), .B1(run), .Y(request_reset_b_n));

  // Delay chain with a fast reset
  // Each stage is the AND of the stage before and the OR of the grants, so
  // the counter clock rises through every stage and falls one gate after
  // the grants. Only the last stage takes the OR itself; the other stages
  // clear from its buffer, which also starts the ripple. Sized by
  // block/sta.tcl before layout as the fewest stages that leave the
  // direction a stage's delay of setup margin at both corners: four leave
  // 0.094 ns at typ and 0.154 ns at slow, three 0.011 and 0.020 ns.
  (* keep, dont_touch = "true" *) sg13g2_or2_1 grant_gate (.A(grant_a), .B(grant_b), .X(grant_any));
  (* keep, dont_touch = "true" *) sg13g2_buf_1 reset_buffer (.A(grant_any), .X(grant_reset));
  (* keep, dont_touch = "true" *) sg13g2_and2_1 chain_0 (.A(grant_reset), .B(grant_reset), .X(delay_1));
  (* keep, dont_touch = "true" *) sg13g2_and2_1 chain_1 (.A(delay_1), .B(grant_reset), .X(delay_2));
  (* keep, dont_touch = "true" *) sg13g2_and2_1 chain_2 (.A(delay_2), .B(grant_reset), .X(delay_3));
  (* keep, dont_touch = "true" *) sg13g2_and2_2 chain_3 (.A(delay_3), .B(grant_any), .X(counter_clock));

  // Counter
  // The direction enters last, as the select of one kit multiplexer in
  // front of each register, so that synthesis cannot bury it in the
  // adder; the values for an up and a down step settle after each step.
  (* keep *) wire direction;
  wire test_0_n;
  reg [5:1] test_upper;
  reg last_direction;
  reg stepped;
  wire double_up;
  wire double_down;
  wire [5:1] test_up;
  wire [5:1] test_down;
  wire [5:0] stable_up;
  wire [5:0] stable_down;
  wire response_up;
  wire response_down;
  wire decided_up;
  wire decided_down;
  (* keep *) wire [5:1] test_next;
  (* keep *) wire [5:0] stable_next;
  (* keep *) wire response_next;
  (* keep *) wire decided_next;

  (* keep, dont_touch = "true" *) sg13g2_buf_4 direction_buffer (.A(grant_a), .X(direction));

  assign test[5:1] = test_upper;

  // Step values
  assign test_up = test[5:1] + {4'd0, test[0]};
  assign test_down = test[5:1] - {4'd0, test_0_n};

  // Double step values
  assign double_up = stepped & last_direction;
  assign double_down = stepped & ~last_direction;
  assign stable_up = double_up ? {test_up, test_0_n} : stable;
  assign stable_down = double_down ? {test_down, test_0_n} : stable;
  assign response_up = response | double_up;
  assign response_down = response & ~double_down;
  assign decided_up = decided | double_up;
  assign decided_down = decided | double_down;

  // Direction multiplexers
  (* keep *) sg13g2_mux2_1 select_test_1 (.A0(test_down[1]), .A1(test_up[1]), .S(direction), .X(test_next[1]));
  (* keep *) sg13g2_mux2_1 select_test_2 (.A0(test_down[2]), .A1(test_up[2]), .S(direction), .X(test_next[2]));
  (* keep *) sg13g2_mux2_1 select_test_3 (.A0(test_down[3]), .A1(test_up[3]), .S(direction), .X(test_next[3]));
  (* keep *) sg13g2_mux2_1 select_test_4 (.A0(test_down[4]), .A1(test_up[4]), .S(direction), .X(test_next[4]));
  (* keep *) sg13g2_mux2_1 select_test_5 (.A0(test_down[5]), .A1(test_up[5]), .S(direction), .X(test_next[5]));
  (* keep *) sg13g2_mux2_1 select_stable_0 (.A0(stable_down[0]), .A1(stable_up[0]), .S(direction), .X(stable_next[0]));
  (* keep *) sg13g2_mux2_1 select_stable_1 (.A0(stable_down[1]), .A1(stable_up[1]), .S(direction), .X(stable_next[1]));
  (* keep *) sg13g2_mux2_1 select_stable_2 (.A0(stable_down[2]), .A1(stable_up[2]), .S(direction), .X(stable_next[2]));
  (* keep *) sg13g2_mux2_1 select_stable_3 (.A0(stable_down[3]), .A1(stable_up[3]), .S(direction), .X(stable_next[3]));
  (* keep *) sg13g2_mux2_1 select_stable_4 (.A0(stable_down[4]), .A1(stable_up[4]), .S(direction), .X(stable_next[4]));
  (* keep *) sg13g2_mux2_1 select_stable_5 (.A0(stable_down[5]), .A1(stable_up[5]), .S(direction), .X(stable_next[5]));
  (* keep *) sg13g2_mux2_1 select_response (.A0(response_down), .A1(response_up), .S(direction), .X(response_next));
  (* keep *) sg13g2_mux2_1 select_decided (.A0(decided_down), .A1(decided_up), .S(direction), .X(decided_next));

  // test[0] toggles on every step
  (* keep, dont_touch = "true" *) `REGISTER test_register_0 (.D(test_0_n), .CLK(counter_clock), .RESET_B(run_n), .Q(test[0]), .Q_N(test_0_n));

  always @(posedge counter_clock or negedge run_n) begin
    if (!run_n) begin
      test_upper <= 5'b10000;
      stable <= 6'd32;
      response <= 1'b0;
      decided <= 1'b0;
      last_direction <= 1'b0;
      stepped <= 1'b0;
    end else begin
      test_upper <= test_next;
      stable <= stable_next;
      response <= response_next;
      decided <= decided_next;
      last_direction <= direction;
      stepped <= 1'b1;
    end
  end

endmodule
