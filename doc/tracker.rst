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
     - 15 sr_ring_stage_1, one sg13g2_tiehi and one sg13g2_buf_1 each
     - stage 0 has EN on enable through the buffer and the others EN
       tied high, so one edge circulates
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

Routed block
------------

``make block`` places and routes the block with OpenROAD-flow-scripts on
the ihp-sg13g2 platform, from the netlist of block/synth.tcl, with the
library's committed LEF and Liberty and the GDS that ``make cells``
builds. It leaves build/block/6_final.odb and 6_final.gds, which
``[routed]`` in signoff/sown_ring.toml names, and then runs the template
check below. block/config.mk holds the flow's settings.

.. list-table:: Flow settings
   :header-rows: 1

   * - setting
     - value
     - reason
   * - die and core
     - die 161.28 x 158.76 um, core from 20.16, 22.68 to 141.12,
       136.08 um
     - 30 rows of 3.78 um hold both rings 20 rows apart, and the core
       edges lie on the site and row grid, 20 um inside the die for the
       platform's power ring
   * - routing tracks
     - vertical layers every 0.48 um through site centres, horizontal
       layers every 0.42 um, nine to a row
     - the tech LEF's pitches, on the cells' grid (block/make_tracks.tcl)
   * - supplies and dont_touch
     - block/connect.tcl, before the floorplan
     - global_connect first, since the flow skips a dont_touch
       instance's supply pins; then the dont_touch list of
       block/synth.tcl, and the nets run_n and direction
   * - tie cells
     - tie fanout repair off
     - keeps each ring's own tie cell
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2 only
     - decap cells break the kit's rule M1.b
   * - ring templates
     - block/template_place.tcl after the power grid,
       block/template_wire.tcl after fill
     - below

Ring templates
~~~~~~~~~~~~~~

Each ring is a template that block/template.tcl places and wires. It
takes one row of orientation R0 and 18 slots of 1.92 um, one tile each,
and the first prescaler stage beside it. Every net that the ring drives,
its 14 chain nodes and its tap, lies wholly inside the template and its
halo.

.. list-table:: Template, x from its origin
   :header-rows: 1

   * - slot
     - x (um)
     - content
   * - 0
     - 0
     - two sg13g2_fill_2 under the guard's left bar
   * - 1 to 15
     - 1.92 to 28.80
     - stage_0 to stage_14, mirrored (MY), so that each stage's Y faces
       the next stage's A
   * - 16
     - 30.72
     - the ring's sg13g2_tiehi
   * - 17
     - 32.64
     - two sg13g2_fill_2 under the guard's right bar
   * - left of the halo
     - -4.80
     - enable_buffer, sg13g2_buf_1
   * - at the halo's right edge
     - 36.96
     - the first prescaler stage, so that its pins other than CLK lie
       outside the halo

.. list-table:: Template wires, y from the row's bottom
   :header-rows: 1

   * - net
     - wire
   * - node_0 to node_13
     - one Metal2 wire at 1.505 um from the stage's own Metal2 for Y to
       a Via1 on A of the next stage
   * - tap
     - a Via2 on the Metal2 for Y of stage_14, Metal4 at 2.98 um over
       the stages to a via stack on A of stage_0, and from 35.00 um up
       to 4.35 um, across to 43.68 um and down to a via stack on CLK of
       the prescaler stage
   * - enable_high
     - a Metal3 bus at 2.055 um from the tie to a Via1 and Via2 on the
       top of each EN of stage_1 to stage_14
   * - enable_stage
     - the stub, Metal3 at 0.65 um from the buffer's output to EN of
       stage_0, across the guard's left bar
   * - VSS guard
     - Metal2 bars in slots 0 and 17 from the VSS rail up to 3.40 um,
       with the rails above and below

A routing blockage on every routing layer covers the template and a
halo of 2.40 um in x and 2.00 um in y. Each piece of a chain node or of
the tap is blocked as well, grown by 2.0 um, where that reaches past the
halo, and the enable stub outside the halo with 0.3 um to spare.
Placement is blocked in the halo and over the grown pieces above and
below the row. ``enable`` enters each ring at the buffer's input, which
the router reaches outside the halo (design review P1).

The prescaler's D and RESET_B pins lie between the template and its CLK
pin, so the tap leaves the row upward before them and comes down onto
CLK from above, 2 um clear of every other pin of the cell. The router
reaches D, RESET_B and Q_N from below and beside (design review E1).
Each hop lands at the bottom of the A column, its Via1 0.80 um below
the Metal2 for Y across the top of the same stage, and EN is tied at
the top of its column, above the hops. The guard has no top bar: one at
3.20 to 3.40 um lay 0.12 um from the tap's run (design review E2).

The flow's placer counts any special wire over a cell as a blocked
site, so the wires cannot exist while it places. After the power grid,
block/template_place.tcl fixes the cells, marks the ring's nets special
so that the routers leave them, and sets the blockages. After fill,
block/template_wire.tcl draws the wires (design review P2).

Ring A's origin is 42 sites and 6 rows into the core, at 40.32, 45.36
um. Ring B is ring A moved up by 20 rows, 75.6 um, an even number of
rows, so both rows have orientation R0 and the same rails. The VDD
strap on TopMetal1 at x 70.46 to 72.66 um crosses both templates over
slots 15 and 16 and drops a via stack onto each template's VDD rail,
alike in both rings. The TopMetal2 straps of each net are 75.6 um
apart, so the VSS strap whose edge lies 8.0 um below each template
comes alike. The VDD strap 23.8 um above ring A has no twin above ring
B, which lies near the top of the core.

``make doc`` draws two pictures of the routed block. In
build/doc/routed_block.png you see the whole block, with each template's
box and its halo outlined. build/doc/ring_a_template.png shows ring A's
template with its halo, entry buffer and first prescaler stage, on
Metal1 to Metal4 and their vias. doc/template_boxes.tcl reads the boxes
from the database, and doc/block_pictures.py draws them over the GDS in
KLayout.

Template check
~~~~~~~~~~~~~~

block/template_dump.tcl writes every instance and every shape of the
routed database to a text file, and block/template_check.tcl compares
the two rings in it. It fails when:

- ring B is not ring A moved by an even number of rows, or horizontally
  by a multiple of 75.6 um
- a cell of one ring has no twin in the other, or its twin differs in
  master, orientation or moved origin
- a shape of a ring net has no moved twin in the other ring
- a shape of any other net, supply nets aside, lies within 2.0 um of a
  template box
- a shape of any other net, supply nets aside, lies within 2.0 um of a
  piece of a chain node or of the tap of a ring
- a cell other than the ring's own and the fill cells lies within
  2.0 um of such a piece
- the supply shapes within the two halos differ

It prints one line for each finding and exits 1 on a finding and 2
when it cannot run. tests/template holds a case for each of these, among
them a routed net beside the tap's stretch outside the box and cases
1.99 um and 2.0 um from a tap piece, and two on copies of the routed
block, one with the Metal2 hop of ring B's node_5 moved up by one track
and one with a wire of ``enable`` inside ring A's halo. Both fail. A fault present
alike in both rings passes this check, as it compares the rings only
with each other. A halo is a box grown square, so a shape off a
piece's corner counts up to 2.8 um away. The supply shapes are compared
within the box halos only (design review X5).

.. list-table:: Routed block of ``make block`` at commit 2c9a116
   :header-rows: 1

   * - figure
     - value
   * - instances, with fill
     - 3027
   * - instances without fill
     - 149
   * - standard cell area
     - 2641.77 um2
   * - core utilisation
     - 19.26%
   * - routed signal wire, Metal2, Metal3, Metal4
     - 3146 um, 1385 um, 1741 um, 18 um
   * - vias of the routed signal wire
     - 688
   * - detailed router's violations
     - 0
   * - flow wall time
     - 256 s on two cores in CI, 219 s of it in detailed routing in six
       passes
   * - template check
     - pass, 22 cell pairs and 17 net pairs compared
   * - signoff's routed check
     - pass, DRC clean and 1662 devices matched in LVS, in the
       signoff run of the CI run of this commit

The wire length and vias are those that the detailed router drew. They
leave out the supply grid and the templates' wires. ``make doc`` writes
these figures into build/doc/routed_figures.txt.

Rings after extraction
----------------------

``make block-rings`` simulates the two rings of the routed block with
their real wiring. It runs after ``make block`` in ``make test``, and
fails when the rings differ by more than 0.1% at either corner.

.. list-table:: Steps of ``make block-rings``
   :header-rows: 1

   * - step
     - script
     - what it does
   * - extraction
     - block/ring_extract.tcl, Magic
     - flattens build/block/6_final.gds with every cell, labels each of
       the 34 ring nets as a port at one of its own special wires (from
       the template dump), and extracts by the kit's Magic rules the
       capacitance of every net and the resistance of the ring nets
   * - cut-out
     - block/ring_cut.tcl
     - cuts each ring out of the flat netlist by one rule and writes
       ring_a.spice, ring_b.spice and capacitance.txt
   * - simulation
     - block/ring_sim.tcl, ngspice
     - runs each ring and the bench's ring of 15 extracted
       sr_ring_stage_1 without wiring at typ and slow, and at typ ring A
       with 1 fF more on its tap and on node_7, one thread a run; writes
       figures.txt

The cut rule is the same for both rings. A ring keeps every device
whose gate lies on one of its nets, and every device whose source or
drain lies on a kept net, with its gate net kept in turn, until nothing
changes. The cut so holds the loads of the ring nets and the fan-in of
every kept net back to the supplies and the block's input ``enable``,
which the deck drives. It leaves out the loads of other kept nets, such
as the gates behind the prescaler's clock inverter. Every capacitor
with an end on a kept net stays, its other end on VSS when that end is
not kept.

Two behaviours of the tools are worked round in the cut (design review X1
and X2). Magic's RC netlist counts each coupling capacitor of a
resistive net twice, so the cut takes its devices and resistors and
spreads the capacitors of the C netlist over each net's resistor nodes
in proportion to Magic's node capacitance. The kit's models add their
own gate overlap estimate unless a device says pre_layout=0, which the
cut adds. Resistors under 1 Ohm are shorted, which keeps a ring's run
near 30 s at typ.

.. list-table:: Figures of ``make block-rings`` at commit 2c9a116
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - ring A
     - 0.7638 GHz
     - 0.4741 GHz
   * - ring B
     - 0.7638 GHz
     - 0.4741 GHz
   * - offset of ring A against ring B (limit 0.1%)
     - -0.0011%
     - -0.0011%
   * - the bench's ring, 15 extracted stages without wiring
     - 0.9297 GHz
     - 0.5795 GHz
   * - slower ring against the bench (goal 0.85)
     - 0.822
     - 0.818
   * - ring period for the gate-level cases and the loop budget
     - 1.309 ns
     - 2.109 ns
   * - sensitivity of ring A's period to a chain node, node_7
     - 14.48 ps/fF
     -
   * - sensitivity of ring A's period to the tap
     - 12.71 ps/fF
     -
   * - offset predicted from the capacitance table
     - -0.0015%
     -

The offset is checked once more by a second method: the capacitance
difference of each net (ring B less ring A), times its sensitivity,
summed and divided by the mean period. The two must agree within a
quarter of the larger plus 0.01 points of percent, or the run fails.
On the block of commit 11cb8ee the two gave +0.137% and +0.140% at typ
(design review E1). tests/rings/test_ring_fault.tcl loads ring B's tap
with 0.2 fF in a copy of block/ring_cut.tcl (tests/faults/
ring_tap_load.patch), and the offset check must fail there with both
methods agreeing. In the same run it failed at +0.1937%, predicted
+0.1925%. tests/rings/test_ring_layout_fault.tcl, added after that
run, draws a 2 um Metal4 wire 0.30 um beside ring B's tap on a copy of
the routed GDS and runs the extraction, the cut and the simulation on
it. On the same block it failed at +0.2697%, predicted +0.2685%, in a
run outside CI.

.. list-table:: Capacitance on each ring net in fF, capacitance.txt of the same run
   :header-rows: 1

   * - net
     - ring A
     - ring B
   * - node_0
     - 1.6125
     - 1.6125
   * - node_1
     - 1.5472
     - 1.5472
   * - node_2 to node_11
     - 1.5396 to 1.5458
     - 1.5396 to 1.5457
   * - node_12
     - 1.5495
     - 1.5494
   * - node_13
     - 1.5638
     - 1.5626
   * - tap
     - 5.9843
     - 5.9844
   * - enable_high
     - 12.0693
     - 12.0841
   * - enable_stage
     - 1.9228
     - 1.9236

A chain node carries 1.54 fF, of which 1.06 fF lies in the two cells
that the node joins, and the tap 5.98 fF. The rings therefore run at
0.82 times the bench, under the goal of 0.85, which block/ring_sim.tcl
lists as a known miss at both corners (design review E2). Runs by hand
on copies of ring_a.spice, once, show where the remaining time goes at
typ, against 1.309 ns: without the extra coupling of each chain node to
EN the period is 56 ps shorter, without the extra coupling to the
neighbouring nodes 74 ps, and without the prescaler's clock input on
the tap 35 ps. The routed block of commit 11cb8ee, whose chain ran on
Metal3, carried 2.14 fF on a chain node and ran at 0.718 times the
bench. A listed miss carries a floor of 0.81, under which the run fails.

.. list-table:: What the ring figures leave out
   :header-rows: 1

   * - item
     - effect
   * - the second method runs at typ only, and counts coupling between
       chain nodes as ground capacitance
     - a neighbour's coupling weighs about 1.6 times its ground
       equivalent, so an offset made of it could fail the agreement
       (design review F3)
   * - the 5 ps step and the prescaler's internal loads, left out of the
       cut
     - each ring's period about 0.6% long, the offset unchanged to
       0.0001 points (design review F4)
   * - ideal supplies, one ring at a time
     - no supply resistance in the offset (design review F6)
   * - the template check's 2.0 um halo
     - routed nets beyond it still couple, and only the extracted offset
       holds them (design review F2)
   * - metal fill
     - the block has none, and the halos carry no nofill layers yet
       (design review F1)

Timing
------

block/sta.tcl runs OpenSTA on the synthesised netlist at each corner.
OpenSTA breaks each combinational loop of the block at a point of its
own choosing and gives it no delay, so the script cuts the loops itself
at load pins and keeps each cut pin's load on its net. The loop time is
the sum of the arc delays around the handshake for ring A, the slower
of the two.

.. list-table:: Figures of ``make block-netlist`` at commit 2c9a116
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
   * - ring period of the extracted block, the faster ring's, from
       ``make block-rings``
     - 1.309
     - 2.109
   * - ring period from the Liberty arcs in STA, for comparison
     - 1.089
     - 1.786
   * - prescaled period, 16 extracted ring periods
     - 20.949
     - 33.747
   * - loop budget, a quarter of it
     - 5.237
     - 8.437

The loop runs twice for two events at once, and each ring's next event
must find its register free, so the loop must take at most a quarter of
the prescaled period. block/sta.tcl takes the ring period from the
extraction of the routed block, build/block/rings/figures.txt, and
fails when it cannot read it. A divide by 8 leaves 2.618 ns at typ and
4.218 ns at slow, less than the loop at typ and less than the routed
loop at slow. The prescalers therefore divide by 16, which leaves
2.607 ns at typ and 4.258 ns at slow before layout. block/sta.tcl fails
when the loop exceeds the budget.

block/sta.tcl times the routed block too, with ``STA_BLOCK=routed``. It
reads build/block/6_final.v and the parasitics that OpenRCX wrote for
it, build/block/6_final.spef, and writes its SDF and reports into
build/block/routed. The SPEF holds one RC corner, which both corners
read. It has no parasitics for the 34 ring nets, which are special nets
drawn by the templates, so those nets carry their pin loads only
(design review P6).

.. list-table:: Figures of block/sta.tcl before layout and on the routed block, at commit 2c9a116
   :header-rows: 1

   * - figure (ns)
     - typ before layout
     - typ routed
     - slow before layout
     - slow routed
   * - setup margin of the direction at counter_clock
     - 0.189
     - 0.194
     - 0.310
     - 0.318
   * - hold margin of the direction
     - 0.666
     - 0.724
     - 1.055
     - 1.153
   * - handshake loop
     - 2.631
     - 2.804
     - 4.179
     - 4.471
   * - loop budget
     - 5.237
     - 5.237
     - 8.437
     - 8.437
   * - loop slack
     - 2.607
     - 2.433
     - 4.258
     - 3.966

The routed loop is 0.054 ns longer at typ and 0.085 ns at slow than on
the block of commit c491ae6 (2.750 and 4.386 ns), whose templates had
no blockage around the tap's stretch to the prescaler. The cause of the
difference was not traced net by net.

Gate-level test
---------------

``make block-netlist`` synthesises the block with Yosys onto the kit's
and the library's typical Liberty (block/synth.tcl) and runs
block/sta.tcl at both corners, which writes the SDF. ``make block-sim``
then runs every case below at typ and slow in Icarus, first on the
synthesised netlist and then on the routed one, each with the SDF of the
corner, and block/bench/check_steps.tcl reads each run's log. Before the
routed runs, block/bench/run_cases.tcl fails if any net that the bench
reads or forces is not on the same cell pins as in the synthesised
netlist. The flow added 14 sg13g2_buf_1 at the ports and one on a
counter net, and moved no probed net. The bench drives each ring's tap
as a clock of fixed period, the extracted block's ring period from
``make block-rings`` (1.309 ns at typ and 2.109 ns at slow), and the
rings' cells follow it.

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

.. list-table:: Results of ``make block-sim`` at commit 2c9a116
   :header-rows: 1

   * - cases
     - synthesised, typ
     - synthesised, slow
     - routed, typ
     - routed, slow
   * - a_faster, b_faster
     - pass, 12868 steps each
     - pass, 12866 steps each
     - pass, 12868 steps each
     - pass, 12866 steps each
   * - reset_in_flight, enable_in_flight
     - pass, 12866 steps each
     - pass, 12864 steps each
     - pass, 12868 steps each
     - pass, 12866 steps each
   * - equal, skew_0.1 to skew_2.0, near and clock_high cases
     - pass, 48 steps each
     - pass, 48 steps each
     - pass
     - pass
   * - skew_0.0
     - miss
     - miss
     - pass
     - pass

In skew_0.0 on the synthesised netlist, both requests reach
sr_arbiter_1 in the same time step. Its model then gives X on both
grants, as its statetable says for a latch at its balance (design
review A3), and the run fails on an unknown value. run_cases.tcl lists
it as a known miss, which does not fail ``make block-sim``. The near
cases, 2 ps apart, pass. The arbiter bench covers requests 1 ps past the
balance at transistor level.

On the routed block the two prescalers and request registers drive
wires of unlike length, so with equal taps ring B's request reaches the
arbiter first (less than 1 ps ahead at typ and 10 ps at slow on the
block of commit c491ae6, not measured again), and skew_0.0 passes. The
routed runs therefore meet no exact tie. Such a
constant offset after the prescalers shifts the phase of one ring's
events and not their rate, which is what the counter compares.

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
