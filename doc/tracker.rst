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
   * - prescale_a_0 to 2, prescale_b_0 to 2
     - 6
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
     - 3 registers each
     - ripple divide by 8, the first stage clocked by the ring's tap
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
     - sg13g2_or2_1, sg13g2_buf_1, three sg13g2_and2_1, sg13g2_and2_2
     - makes counter_clock from the OR of the grants, rising later than
       the direction and falling one gate after the grants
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

The delay chain has a fast reset. Each stage, chain_0 to chain_3, is an
AND of the stage before and the OR of the grants, so a rising grant
ripples through every stage and a falling one clears them all at once.
Only the last stage, chain_3, takes the OR itself, grant_any, and drives
counter_clock. The other stages clear from reset_buffer, a buffer of the
OR that also starts the ripple, since they have until the next grant to
clear. counter_clock therefore falls one gate after the grants, and a
grant that follows at once finds every stage low and meets the full
rising delay again.

.. list-table::
   :header-rows: 1

   * - net
     - rises
     - falls
   * - grant_any
     - with the first grant
     - with the last grant
   * - grant_reset
     - one buffer after grant_any
     - one buffer after grant_any
   * - delay_1 to delay_3
     - one stage after the net before
     - one gate after grant_reset
   * - counter_clock
     - one stage after delay_3
     - one gate after grant_any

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

.. list-table:: Routed block of ``make block`` at commit 0fdcfdb
   :header-rows: 1

   * - figure
     - value
   * - instances, with fill
     - 3059
   * - instances without fill
     - 147
   * - standard cell area
     - 2509.32 um2
   * - core utilisation
     - 18.29%
   * - routed signal wire, Metal2, Metal3, Metal4
     - 3334 um, 1575 um, 1719 um, 39 um
   * - vias of the routed signal wire
     - 679
   * - detailed router's violations
     - 0
   * - flow wall time
     - 85 s on two cores in CI, 49 s of it in detailed routing in four
       passes
   * - template check
     - pass, 22 cell pairs and 17 net pairs compared
   * - signoff's routed check
     - pass, DRC clean and 1586 devices matched in LVS, in the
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

.. list-table:: Figures of ``make block-rings`` at commit 0fdcfdb
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - ring A
     - 0.7634 GHz
     - 0.4739 GHz
   * - ring B
     - 0.7637 GHz
     - 0.4741 GHz
   * - offset of ring A against ring B (limit 0.1%)
     - -0.0406%
     - -0.0415%
   * - the bench's ring, 15 extracted stages without wiring
     - 0.9297 GHz
     - 0.5795 GHz
   * - slower ring against the bench (goal 0.85)
     - 0.821
     - 0.818
   * - ring period for the gate-level cases and the loop budget
     - 1.309 ns
     - 2.109 ns
   * - sensitivity of ring A's period to a chain node, node_7
     - 14.49 ps/fF
     -
   * - sensitivity of ring A's period to the tap
     - 12.73 ps/fF
     -
   * - offset predicted from the capacitance table
     - -0.0385%
     -

The offset is checked once more by a second method: the capacitance
difference of each net (ring B less ring A), times its sensitivity,
summed and divided by the mean period. The two must agree within a
quarter of the larger plus 0.01 points of percent, or the run fails.
On the block of commit 11cb8ee the two gave +0.137% and +0.140% at typ
(design review E1). tests/rings/test_ring_fault.tcl loads ring B's tap
with 0.2 fF in a copy of block/ring_cut.tcl (tests/faults/
ring_tap_load.patch), and the offset check must fail there with both
methods agreeing. In the same run it failed at +0.1539%, predicted
+0.1557%. tests/rings/test_ring_layout_fault.tcl draws a 2 um
Metal4 wire 0.30 um beside ring B's tap on a copy of the routed GDS and
runs the extraction, the cut and the simulation on it. In the same run
it failed at +0.2301%, predicted +0.2320%.

.. list-table:: Capacitance on each ring net in fF, capacitance.txt of the same run
   :header-rows: 1

   * - net
     - ring A
     - ring B
   * - node_0
     - 1.6179
     - 1.6125
   * - node_1
     - 1.5516
     - 1.5473
   * - node_2 to node_11
     - 1.5434 to 1.5495
     - 1.5396 to 1.5457
   * - node_12
     - 1.5538
     - 1.5494
   * - node_13
     - 1.5683
     - 1.5626
   * - tap
     - 5.9571
     - 5.9882
   * - enable_high
     - 11.7862
     - 12.0841
   * - enable_stage
     - 1.9218
     - 1.9730

Every chain node of ring A carries about 0.004 fF more than ring B's.
The net run_n runs on Metal3 along the whole of ring A's halo, 0.31 um
below it and 1.15 um above it, which ring B's halo does not see, and
couples 0.063 fF over ring A's chain nodes. This sets the offset of
-0.0406% at typ, within the limit (design review L11).

A chain node carries 1.54 fF, of which 1.06 fF lies in the two cells
that the node joins, and the tap 5.96 to 5.99 fF. The rings therefore run at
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

block/sta.tcl runs OpenSTA on the synthesised netlist at each corner,
and on the routed block with ``STA_BLOCK=routed``. OpenSTA breaks each
combinational loop of the block at a point of its own choosing and
gives it no delay, so the script cuts the loops itself at load pins and
keeps each cut pin's load on its net. The loop time is the sum of the
arc delays around the handshake for ring A, the slower of the two.

The routed run reads build/block/6_final.v and the parasitics that
OpenRCX wrote for it, build/block/6_final.spef, and writes its SDF and
reports into build/block/routed. The SPEF holds one RC corner, which
both corners read. It has no parasitics for the 34 ring nets, which are
special nets drawn by the templates, so those nets carry their pin loads
only (design review P6).

OpenSTA takes an early arrival from a gate's earliest input and a late
arrival from its latest, while an AND stage of the delay chain rises on
its last input and falls on its first. So the script times the chain in
this order.

.. list-table::
   :header-rows: 1

   * - step
     - arcs from B to X of the chain stages
     - what it reads
   * - SDF for the gate-level cases
     - all on
     - every arc, for Icarus
   * - chain cleared before the next grant
     - all on
     - arcs by name: each stage's clear through the cells that feed its
       reset input, against the earliest next grant
   * - loop and shortest counter clock period
     - off on chain_0 to chain_2
     - arcs by name: the rise through reset_buffer and each stage's A,
       the fall through chain_3's B alone
   * - setup of the direction, also with a 5% derate, and counter state
     - off on every stage
     - counter_clock rising through the ripple, early and late
   * - hold of the direction
     - off on every stage
     - the same

OpenSTA writes a disabled arc into the SDF as zero delay, so the SDF
comes first, and block/bench/run_cases.tcl fails on any arc of zero
delay in an SDF. A disabled arc whose delay was never calculated reads
as zero, so each sum reads its arcs before they are disabled, and a sum
fails on an arc of zero delay. With chain_3's B arc left on, the early
rise of counter_clock takes that one stage. On the synthesised netlist
of a five-stage chain, a variant that was not committed, the setup
margin then read -0.205 ns at typ against 0.177 ns through the ripple
(design review L6). tests/block/test_chain.tcl runs the same
steps on a small netlist of the chain.

A stage that is still high when the next grant reaches the OR cuts that
grant's rising delay short, and counter_clock can then rise before the
direction has settled. The earliest next grant waits at its request gate
for ready, so block/sta.tcl sums the last stage's fall, the ready gate
and the request path to the OR, against each stage's clear, and fails
when a stage clears later.

The chain has four AND stages, the fewest that leave the direction a
stage's delay of setup margin at both corners before layout, 0.075 ns
at typ and 0.121 ns at slow. A three-stage variant, not committed, left
0.011 and 0.020 ns.

.. list-table:: Figures of block/sta.tcl before layout and on the routed block, at commit 0fdcfdb
   :header-rows: 1

   * - figure (ns)
     - typ before layout
     - typ routed
     - slow before layout
     - slow routed
   * - setup margin of the direction at counter_clock
     - 0.094
     - 0.132
     - 0.154
     - 0.211
   * - the same, with delays derated by 5%
     - 0.044
     - 0.075
     - 0.076
     - 0.121
   * - chain cleared before the next grant, margin
     - 0.509
     - 0.584
     - 0.807
     - 0.941
   * - hold margin of the direction
     - 0.670
     - 0.726
     - 1.056
     - 1.149
   * - request register clock to output
     - 0.199
     - 0.201
     - 0.313
     - 0.317
   * - request to counter_clock rising
     - 0.885
     - 0.979
     - 1.398
     - 1.552
   * - acknowledge to the register's output falling
     - 0.379
     - 0.402
     - 0.605
     - 0.647
   * - request falling to counter_clock falling
     - 0.485
     - 0.539
     - 0.761
     - 0.857
   * - counter_clock falling to ready rising
     - 0.155
     - 0.174
     - 0.245
     - 0.278
   * - handshake loop
     - 2.103
     - 2.295
     - 3.321
     - 3.651
   * - loop budget, a quarter of 8 extracted ring periods
     - 2.619
     - 2.619
     - 4.218
     - 4.218

.. list-table:: One over the loop against the counter clock limits, at commit 0fdcfdb
   :header-rows: 1

   * - figure (MHz)
     - typ before layout
     - typ routed
     - slow before layout
     - slow routed
   * - one over the loop
     - 475.5
     - 435.8
     - 301.1
     - 273.9
   * - limit of signoff/sown_ring.limits.toml
     - 400
     - 400
     - 250
     - 250
   * - bound of block/sta.tcl, 1.05 times the limit
     - 420.0
     - 420.0
     - 262.5
     - 262.5

block/sta.tcl prints one over the loop beside the limit of its corner,
which it reads from signoff/sown_ring.limits.toml, and fails under the
bound. The extracted handshake bench, which comes with sr_dffr_1, judges
the limits themselves. The routed loop is 0.509 ns shorter at typ and
0.820 ns at slow than on the routed block of commit 2c9a116, which had
four delay cells and a buffer. Most of that is the fall of
counter_clock, which took 0.967 and 1.534 ns before layout there and
takes 0.485 and 0.761 ns here.

The loop runs twice for two events at once, and each ring's next event
must find its register free, so the loop must take at most a quarter of
the prescaled period. block/sta.tcl takes the ring period from the
extraction of the routed block, build/block/rings/figures.txt, fails
when it cannot read it, and fails when the loop exceeds the budget. The
routed loop of the block that still divided by 16, with the new chain,
was 2.270 ns at typ and 3.610 ns at slow, within a quarter of 8 ring
periods, 2.618 and 4.218 ns. That build was not committed. The
prescalers therefore divide by 8, which doubles the rate at which the
tracker reaches a decision, and the routed block of the divide by 8
confirms it in the table above. The loop fits while the rings run below
0.871 GHz at typ and 0.548 GHz at slow, 14% and 16% above the
block's rings. Faster rings, such as the bench's 0.93 and 0.58 GHz,
would make block/sta.tcl fail, and the prescalers would return to
divide by 16. Two events at once pass the arbiter's contested
resolution, up to 518 ps at slow against 0.313 ns of its plain arc in
the loop, and the pair of loops still fits half the prescaled period,
7.507 ns against 8.437 ns at slow (design review D3).

The direction's path was not shortened. Splitting its 14 multiplexer
selects over two sg13g2_buf_4, or one sg13g2_buf_8, shortened it but
loaded grant_a, which sr_arbiter_1 drives and which lies twice in the
loop. At the same sizing rule the loop gained at most 0.009 ns at typ
and 0.022 ns at slow before layout (design review L9).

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
     - equal, one ring's event in the middle of the other's counter
       clock pulse
     - a request that arrives while the clock is high waits for ready
   * - follow_a, follow_b
     - equal, one ring's event at nine tenths of the other's counter
       clock pulse
     - a grant that follows the one before as soon as ready lets it
       finds every stage of the delay chain cleared. The waiting request
       meets ready's rise as in the clock_high cases, and only follow_a
       can show a stage left high, as the direction is low for a ring B
       step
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
its request is still high, a counter clock edge before the first event,
an unknown value, and a missing, cut or garbled log. The bench logs as
unknown any handshake net that is still X at the release, so a reset
that has not settled by then fails too. tests/block holds a log for
each of these faults.

The bench logs test, stable, response and decided once they have been
quiet for 600 ps. On the routed block, test[2] passes one more buffer
that the flow added and settles 0.41 ns after test[1] at slow, so a
shorter wait logs one step as two. The wait and the outputs' lag behind
the clock must stay under the shortest counter clock period of
block/sta.tcl, or two steps merge into one of 2, which fails. In the runs
of commit 0fdcfdb the lag reached 0.86 ns against a period of 1.80 ns at
typ before layout and 1.10 ns against 3.18 ns at slow after it.

.. list-table:: Results of ``make block-sim`` at commit 0fdcfdb
   :header-rows: 1

   * - cases
     - synthesised, typ
     - synthesised, slow
     - routed, typ
     - routed, slow
   * - a_faster, b_faster
     - pass, 12866 steps each
     - pass, 12866 steps each
     - pass, 12866 steps each
     - pass, 12866 steps each
   * - reset_in_flight, enable_in_flight
     - pass, 12866 steps each
     - pass, 12864 steps each
     - pass, 12864 steps each
     - pass, 12864 steps each
   * - equal, skew_0.1 to skew_2.0, near, clock_high and follow cases
     - pass, 48 steps each
     - pass, 48 steps each
     - pass, 48 steps each
     - pass, 48 steps each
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

tests/block/test_handshake_faults.tcl shows that the cases catch the
faults of the second review and a stage of the delay chain left high.
It applies each patch below to a copy of the synthesised netlist and
runs the cases named at both corners on it, and each run must fail in
the checker for the reason given. The first two run with the netlist's
own SDF. For the third, block/sta.tcl times the copy and writes its SDF,
and must fail on the chain's clear margin.

.. list-table::
   :header-rows: 1

   * - patch in tests/faults
     - fault
     - cases
     - failure
   * - handshake_no_ready.patch
     - admit gates pass a request whatever ready says
     - skew_0.5, near_b_later
     - lost step
   * - handshake_request_not_held.patch
     - admit gates drop a granted request when the clock rises
     - equal, skew_0.5
     - short acknowledge
   * - chain_late_clear.patch
     - four delay cells in the reset of chain_0 to chain_2
     - follow_a
     - wrong test

Over all cases at both corners on the netlist of commit 0fdcfdb, the two
skew_0.0 cases aside, 47 of 62 failed with the ready gate removed and
all 62 with the granted request no longer held. The same
test fails an SDF whose chain_1 reset arc it sets to zero before any
case runs.

In the slow runs of commit b908f71, counter_clock fell once 148 ps
after the release, before any event::

    release 2000 test=32 stable=32 response=0 decided=0
    clock fall 2148
    event A 18852

It was the model's X resolving, not an edge. The block powers up with
every net at X, and the run reset clears the request registers at
once. The 0 then has to pass the request gates, the arbiter, the OR and
the four delay cells, which at slow took until 2148 ps, after the bench
had started watching at 2000 ps. Icarus on the synthesised netlist of
b908f71 at slow, case equal, with the handshake nets printed from time
zero, showed counter_clock at X until that time and never at 1::

    1108 counter_clock=x delay_4=x grant_any=0 grant_a=0 request_a=0 request_reset_a_n=0
    1988 counter_clock=x delay_4=0 grant_any=0 grant_a=0 request_a=0 request_reset_a_n=0
    2148 counter_clock=0 delay_4=0 grant_any=0 grant_a=0 request_a=0 request_reset_a_n=0

With the fast reset, counter_clock follows grant_any down one gate
later, at 1368 ps in the same printout on the synthesised netlist of the
four-stage chain. The checker now fails on any counter
clock edge before the first event, and the bench on any handshake net
still unknown at the release. tests/cases/block/early_fall.out is the
log of that slow run, which the checker now fails.
