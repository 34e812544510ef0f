// Gate-level bench of the tracker block
`timescale 1ps / 1fs

module puf_tracker_bench;

  // Case parameters
  string sdf_file = "";
  string log_file = "puf_tracker_bench.out";
  string label = "";
  string start_mode = "normal";
  real period_a = 1000.0;
  real period_b = 1000.0;
  real skew = 0.0;
  real lead = 20.0;
  real settle = 200.0;
  real drain = 20000.0;
  real time_limit = 1.0e9;
  integer net_steps = 0;
  integer events = 0;
  integer step_limit = 100000;

  // Block
  reg rst_n = 1'b0;
  reg enable = 1'b0;
  wire [5:0] test, stable;
  wire response, decided;

  puf_tracker dut (
    .rst_n(rst_n), .enable(enable),
    .test(test), .stable(stable), .response(response), .decided(decided)
  );

  // Ring taps, forced
  reg tap_a = 1'b0;
  reg tap_b = 1'b0;
  reg running = 1'b0;
  real first_a, first_b;

  initial begin
    force dut.ring_a_tap = tap_a;
    force dut.ring_b_tap = tap_b;
  end

  initial begin
    wait (running);
    #(first_a - $realtime);
    while (running) begin
      tap_a = 1'b1;
      #(period_a / 2.0);
      tap_a = 1'b0;
      #(period_a / 2.0);
    end
  end

  initial begin
    wait (running);
    #(first_b - $realtime);
    while (running) begin
      tap_b = 1'b1;
      #(period_b / 2.0);
      tap_b = 1'b0;
      #(period_b / 2.0);
    end
  end

  // Log and counts
  integer log;
  reg watching = 1'b0;
  string result = "";
  integer events_a = 0;
  integer events_b = 0;
  integer clocks = 0;
  integer steps = 0;
  integer ups = 0;
  integer downs = 0;

  task automatic stop(input string reason);
    if (result == "") result = reason;
  endtask

  // Target and step limit
  task automatic check_end;
    if (clocks > step_limit) stop("step_limit");
    else if (net_steps > 0 && (ups - downs >= net_steps || downs - ups >= net_steps)) stop("done");
    else if (events > 0 && events_a >= events && events_b >= events) stop("done");
  endtask

  // Events
  always @(posedge dut.prescaled_a) if (watching && dut.prescaled_a === 1'b1) begin
    events_a = events_a + 1;
    $fdisplay(log, "event A %0d", $time);
    check_end;
  end

  always @(posedge dut.prescaled_b) if (watching && dut.prescaled_b === 1'b1) begin
    events_b = events_b + 1;
    $fdisplay(log, "event B %0d", $time);
    check_end;
  end

  // Counter clock with the grant it steps on
  always @(dut.counter_clock) if (watching) begin
    if (dut.counter_clock === 1'b1) begin
      clocks = clocks + 1;
      case ({dut.grant_a, dut.grant_b})
        2'b10: begin ups = ups + 1; $fdisplay(log, "clock rise %0d grant=A", $time); end
        2'b01: begin downs = downs + 1; $fdisplay(log, "clock rise %0d grant=B", $time); end
        2'b00: $fdisplay(log, "clock rise %0d grant=none", $time);
        2'b11: $fdisplay(log, "clock rise %0d grant=both", $time);
        default: $fdisplay(log, "clock rise %0d grant=unknown", $time);
      endcase
      check_end;
    end else if (dut.counter_clock === 1'b0) begin
      $fdisplay(log, "clock fall %0d", $time);
    end
  end

  // Grants that end before their request register has cleared
  always @(negedge dut.grant_a) if (watching && dut.grant_a === 1'b0 && dut.request_a !== 1'b0)
    $fdisplay(log, "short_acknowledge A %0d", $time);

  always @(negedge dut.grant_b) if (watching && dut.grant_b === 1'b0 && dut.request_b !== 1'b0)
    $fdisplay(log, "short_acknowledge B %0d", $time);

  // Unknown handshake nets end the run, even while it drains
  task automatic unknown(input string net);
    if (watching && (result == "" || result == "done")) begin
      $fdisplay(log, "unknown %s %0d", net, $time);
      result = "unknown";
    end
  endtask

  task automatic unknown_nets;
    if ($isunknown(dut.prescaled_a)) unknown("prescaled_a");
    if ($isunknown(dut.prescaled_b)) unknown("prescaled_b");
    if ($isunknown(dut.request_a)) unknown("request_a");
    if ($isunknown(dut.request_b)) unknown("request_b");
    if ($isunknown(dut.grant_a)) unknown("grant_a");
    if ($isunknown(dut.grant_b)) unknown("grant_b");
    if ($isunknown(dut.counter_clock)) unknown("counter_clock");
  endtask

  always @(dut.prescaled_a or dut.prescaled_b or dut.request_a or dut.request_b
           or dut.grant_a or dut.grant_b or dut.counter_clock) unknown_nets;

  // Outputs, logged once quiet for the settle time
  wire [13:0] outputs = {test, stable, response, decided};
  reg [13:0] logged;
  integer changes = 0;
  integer seen;

  always @(outputs) changes = changes + 1;

  always begin
    @(outputs);
    seen = -1;
    while (seen != changes) begin
      seen = changes;
      #(settle);
    end
    if (watching && outputs !== logged) begin
      if (test !== logged[13:8]) begin
        steps = steps + 1;
        $fdisplay(log, "step %0d test=%0d stable=%0d response=%0d decided=%0d", $time, test, stable, response, decided);
      end else begin
        $fdisplay(log, "outputs %0d test=%0d stable=%0d response=%0d decided=%0d", $time, test, stable, response, decided);
      end
      logged = outputs;
    end
  end

  // Release of reset or enable, which starts the log's steps
  task automatic release_at(input real at);
    #(at - $realtime);
    logged = outputs;
    $fdisplay(log, "release %0d test=%0d stable=%0d response=%0d decided=%0d", $time, test, stable, response, decided);
    watching = 1'b1;

    // Fail on a handshake net that the reset has not settled
    unknown_nets;

    if (start_mode == "enable_in_flight") enable = 1'b1;
    else rst_n = 1'b1;
  endtask

  initial begin : control
    real taps_start, release_time;
    integer sdf;

    // Read the case
    if ($value$plusargs("log=%s", log_file)) ;
    if ($value$plusargs("sdf=%s", sdf_file)) ;
    if ($value$plusargs("label=%s", label)) ;
    if ($value$plusargs("start=%s", start_mode)) ;
    if ($value$plusargs("period_a=%f", period_a)) ;
    if ($value$plusargs("period_b=%f", period_b)) ;
    if ($value$plusargs("skew=%f", skew)) ;
    if ($value$plusargs("lead=%f", lead)) ;
    if ($value$plusargs("settle=%f", settle)) ;
    if ($value$plusargs("drain=%f", drain)) ;
    if ($value$plusargs("time_limit=%f", time_limit)) ;
    if ($value$plusargs("net_steps=%d", net_steps)) ;
    if ($value$plusargs("events=%d", events)) ;
    if ($value$plusargs("step_limit=%d", step_limit)) ;
    if (start_mode != "normal" && start_mode != "reset_in_flight" && start_mode != "enable_in_flight")
      $fatal(1, "puf_tracker_bench: unknown start %s", start_mode);
    if ((net_steps > 0) == (events > 0))
      $fatal(1, "puf_tracker_bench: give one of +net_steps and +events");
    if (period_a <= 0.0 || period_b <= 0.0)
      $fatal(1, "puf_tracker_bench: periods must be positive");

    // Open the log
    log = $fopen(log_file, "w");
    if (log == 0) $fatal(1, "puf_tracker_bench: cannot write %s", log_file);
    if (label != "") $fdisplay(log, "start label %s", label);
    if (sdf_file == "") $fdisplay(log, "start sdf none");
    else $fdisplay(log, "start sdf %s", sdf_file);
    $fdisplay(log, "start period_a %0.3f", period_a);
    $fdisplay(log, "start period_b %0.3f", period_b);
    $fdisplay(log, "start skew %0.3f", skew);
    $fdisplay(log, "start mode %s", start_mode);
    if (start_mode != "normal") $fdisplay(log, "start lead %0.3f", lead);
    if (net_steps > 0) $fdisplay(log, "start net_steps %0d", net_steps);
    else $fdisplay(log, "start events %0d", events);
    $fdisplay(log, "start time_limit %0.0f", time_limit);
    $fdisplay(log, "start step_limit %0d", step_limit);

    // Delays
    if (sdf_file != "") begin
      sdf = $fopen(sdf_file, "r");
      if (sdf == 0) $fatal(1, "puf_tracker_bench: cannot read %s", sdf_file);
      $fclose(sdf);
      $sdf_annotate(sdf_file, dut);
    end

    // Start the taps, B at its skew after A
    taps_start = 3000.0;
    first_a = taps_start + (skew < 0.0 ? -skew : 0.0);
    first_b = taps_start + (skew > 0.0 ? skew : 0.0);
    running = 1'b1;

    // Release before the taps, or just before A's fourth rising edge
    if (start_mode == "normal") begin
      #1000 enable = 1'b1;
      release_at(2000.0);
    end else begin
      release_time = first_a + 3.0 * period_a - lead;
      if (start_mode == "reset_in_flight") #1000 enable = 1'b1;
      else #1000 rst_n = 1'b1;
      release_at(release_time);
    end
  end

  // Time limit
  initial begin
    wait (running);
    #(time_limit - $realtime);
    stop("time_limit");
  end

  // End: drain after the target, then the summary
  initial begin
    wait (result != "");
    running = 1'b0;
    if (result == "done") begin
      fork
        #(drain);
        wait (result != "done");
      join_any
      disable fork;
    end
    $fdisplay(log, "end %0d result=%s events_a=%0d events_b=%0d clocks=%0d steps=%0d",
      $time, result, events_a, events_b, clocks, steps);
    $fclose(log);
    $finish;
  end

endmodule
