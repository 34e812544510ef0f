Tracker block
=============

puf_tracker compares the frequencies of two rings of sr_ring_stage_1 with
a tracking up/down counter. Each ring's divided edges ask sr_arbiter_1 for
a step. A step of ring A counts the test counter up and a step of ring B
counts it down, so test moves on every counter clock. stable follows test
only after two steps in the same direction, and response then gives that
direction. While the rings alternate, test toggles by one and stable
holds. When ring A overtakes ring B, two A steps come in a row, and
stable and response follow upward.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - enable
     - input
     - 1
     - starts both rings and the counter; low holds the counter in reset
   * - test
     - output
     - 6
     - one step for each granted event, modulo 64, reset to 32
   * - stable
     - output
     - 6
     - loads test after a step in the same direction as the one before,
       reset to 32
   * - response
     - output
     - 1
     - direction of the last double step, 1 when ring A overtook ring B
   * - decided
     - output
     - 1
     - high once a double step has happened since enable rose

The tamper ports come with the tamper latch.

Registers
---------

Every register that the plan names is an instance of the macro
``REGISTER`` in block/rtl/puf_tracker.v, now sg13g2_dfrbp_1. When
sr_dffr_1 exists, you swap them all by changing that one line.

.. list-table::
   :header-rows: 1

   * - registers
     - count
     - clock
     - reset
   * - prescale_a_0 to 3, prescale_b_0 to 3
     - 8
     - the ring's tap, then each stage's Q_N
     - run reset
   * - request_register_a, request_register_b
     - 2
     - the prescaler's output
     - run reset, or the acknowledge
   * - test_register_0
     - 1
     - counter_clock
     - run reset
   * - test[5:1], stable, response, decided, the last direction and
       whether a step has been taken
     - 15
     - counter_clock
     - run reset

The run reset is low while rst_n or enable is low, so each rise of
enable starts a measurement afresh.

Event path
----------

.. list-table::
   :header-rows: 1

   * - stage
     - cells
     - function
   * - rings
     - 15 sr_ring_stage_1 and one sg13g2_tiehi each
     - stage 0 has EN on enable and the others EN tied high, so one edge
       circulates
   * - prescalers
     - 4 registers each
     - ripple divide by 16, the first stage clocked by the ring's tap
   * - request registers
     - 1 register each
     - D tied high, clocked by the prescaler, reset by the acknowledge
   * - ready gate
     - sg13g2_nor2_1, sg13g2_buf_1
     - high only while counter_clock is low and has been low for one
       buffer delay
   * - admit gates
     - sg13g2_or2_1, sg13g2_and2_1 each
     - pass a request to the arbiter while it holds the grant, or while
       ready is high
   * - arbiter
     - sr_arbiter_1
     - serialises the two request streams
   * - delay chain
     - sg13g2_or2_1, four sg13g2_dlygate4sd1_1, sg13g2_buf_4
     - makes counter_clock from the OR of the grants, later than the
       direction
   * - acknowledges
     - sg13g2_a21oi_1 each
     - reset the granted request register on that grant's own clock
       pulse, and hold every request register in reset during the run
       reset
   * - counter
     - test_register_0 and inferred registers, a multiplexer per bit
     - one step per counter_clock rise, up while grant_a is high

The handshake is four-phase and returns to zero. A request that is not
granted reaches the arbiter only while ready is high. A request that is
granted stays at the arbiter until its own register has cleared. The
acknowledge is the grant and its clock pulse together, so it holds the
register's reset until the register's output has fallen, which removes
the request, then the grant, then counter_clock. One ring event
therefore gives one step.

The direction, grant_a through sg13g2_buf_4, enters the counter last, as
the select of one multiplexer in front of each register. The delay chain
brings counter_clock after it with a margin at both corners.

Timing
------

block/sta.tcl runs OpenSTA on the synthesised netlist at each corner.
OpenSTA breaks each combinational loop of the block at a point of its
own choosing and gives it no delay, so the script cuts the loops itself
at load pins and keeps each cut pin's load on its net. The loop time is
the sum of the arc delays around the handshake for ring A, the slower
of the two.

.. list-table:: Figures of ``make block-netlist`` at commit 8c4fd5a
   :header-rows: 1

   * - figure (ns)
     - typ
     - slow
   * - setup margin of the direction at counter_clock
     - 0.189
     - 0.310
   * - hold margin of the direction
     - 0.666
     - 1.055
   * - request register clock to output
     - 0.199
     - 0.313
   * - request to counter_clock rising
     - 0.969
     - 1.542
   * - acknowledge to the register's output falling
     - 0.360
     - 0.573
   * - grant falling to counter_clock falling
     - 0.967
     - 1.534
   * - counter_clock falling to ready rising
     - 0.137
     - 0.216
   * - handshake loop
     - 2.631
     - 4.179
   * - ring period from the Liberty arcs in STA
     - 1.089
     - 1.786
   * - prescaled period, 16 ring periods at 0.95 GHz (typ) and
       0.58 GHz (slow), near the ring bench's 0.933 and 0.580 GHz
     - 16.842
     - 27.586
   * - loop budget, a quarter of it
     - 4.211
     - 6.897

The loop runs twice for two events at once, and each ring's next event
must find its register free, so the loop must take at most a quarter of
the prescaled period. A divide by 8 leaves 2.105 ns at typ and 3.448 ns
at slow, less than the loop, and a shorter chain cannot close the gap
because the chain runs twice in the loop and the setup margin needs
it. The prescalers therefore divide by 16, which leaves 1.580 ns at typ
and 2.718 ns at slow. block/sta.tcl fails when the loop exceeds the
budget. These figures come before layout. The routed
block's loop time replaces them when the block is routed.

Gate-level test
---------------

``make block-netlist`` synthesises the block with Yosys onto the kit's
and the library's typical Liberty (block/synth.tcl) and runs
block/sta.tcl at both corners, which writes the SDF. ``make block-sim`` then runs every
case below at typ and slow in Icarus, on the netlist with the SDF of
the corner, and block/bench/check_steps.tcl reads each run's log. The
bench drives each ring's tap as a clock of fixed period, from the
Liberty delays of sr_ring_stage_1 at the ring's own load (1.048 ns at
typ and 1.717 ns at slow), and the rings' cells follow it.

.. list-table:: Cases
   :header-rows: 1

   * - case
     - tap periods
     - what it shows
   * - a_faster, b_faster
     - one ring 1% faster
     - 65 net steps, so test wraps, stable and response follow
   * - equal
     - equal, B half a prescaled period later
     - the rings alternate and stable holds
   * - skew_0.1 to skew_2.0
     - equal, B later by 0.1 ns to 2 ns
     - no step lost or doubled with both events pending
   * - near_b_later, near_b_earlier
     - equal, B 2 ps after or before A
     - both requests at the arbiter almost at once
   * - clock_high_a, clock_high_b
     - equal, one ring's event inside the other's counter clock pulse
     - a request that arrives while the clock is high waits for ready
   * - reset_in_flight, enable_in_flight
     - A 1% faster, the run reset released 20 ps before a tap edge
     - the first events after a reset
   * - skew_0.0
     - equal, both events in the same instant
     - listed as a miss, below

The checker fails on a lost step, an extra step, a step other than +1
or -1, a test value other than 32 plus the up steps less the down
steps, a wrong stable, response or decided, a missing wrap in a run of
unequal rates, a counter clock without a step, a grant that falls while
its request is still high, an unknown value, and a missing, cut or
garbled log. tests/block holds a log for each of these faults.

.. list-table:: Results of ``make block-sim`` at commit 8c4fd5a
   :header-rows: 1

   * - cases
     - typ
     - slow
   * - a_faster, b_faster, reset_in_flight, enable_in_flight
     - pass, 12864 steps each
     - pass, 12866 steps each
   * - equal, skew_0.1 to skew_2.0, near and clock_high cases
     - pass, 48 steps each
     - pass, 48 steps each
   * - skew_0.0
     - miss
     - miss

In skew_0.0 both requests reach sr_arbiter_1 in the same time step. Its
model then gives X on both grants, as its statetable says for a latch at
its balance (design review A3), and the run fails on an unknown value.
run_cases.tcl lists it as a known miss, which does not fail
``make block-sim``. The near cases, 2 ps apart, pass. The arbiter bench
covers requests 1 ps past the balance at transistor level.

Icarus reads the SDF of OpenSTA wrongly in two ways, so
block/bench/icarus_sdf.tcl gives it rewritten copies. Icarus reads each
delay in the time unit of the cell's Verilog module and ignores the
SDF's TIMESCALE, so the copy writes each cell's delays in its module's
unit. Icarus also skips every conditional path, and the arbiter has no
other kind, so the copy merges them into plain paths with the largest
delay of each edge. Icarus runs no timing checks, so a short
acknowledge would always clear its register in simulation. The bench
therefore logs a grant that falls while its request is still high, and
the checker fails on it.

Two faulty copies of the netlist, outside the repository, showed that
the cases catch the faults of the second review. With the ready gate
removed, 55 of 60 cases failed, with steps lost at skews up to 1.5 ns
at typ and 2.0 ns at slow. With the granted request no longer held at
the arbiter, 58 of 60 failed on a grant that fell while its request was
high.
