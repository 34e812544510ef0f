Design review
=============

This table keeps every finding against the sown-ring plan, with its
failing case, its severity, the fix (or the reason there is none) and
the test or run that covers it. The status column says whether that
test runs now or waits for a later part of the library.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - A tracker that races two 8-bit prescalers for six clocks and
       samples bit 7 finds the bit fallen again after 256 counts. At
       the slow corner neither request is high at the decision edge,
       and test never moves.
     - The tracker is event driven. Each divided edge sets a request
       register that holds until its acknowledge.
     - block gate-level test with ring A faster, ring B faster and
       equal rings; handshake bench
     - covered at gate level by ``make block-sim`` at commit
       8c4fd5a (doc/tracker.rst); the handshake bench waits for
       sr_dffr_1
   * - R2
     - high
     - test moves once per eight clocks, where it must move on every
       counter clock.
     - The counter is clocked by each granted event.
     - block gate-level test counts one step per counter clock
     - covered now: the checker fails on a counter clock without a
       step
   * - R3
     - high
     - Magic's pSD, grown 0.18 um around p-diffusion, stops 0.12 um
       inside the cell edge. Two abutting cells leave a 0.24 um gap and
       a kit neighbour a 0.05 um gap, under pSD.b (0.31 um).
     - layout/finish_gds.py replaces Magic's pSD by kit-style bands
       that run 0.07 um past each side.
     - signoff drc and abutment; the image check compares pSD
     - covered now
   * - R4
     - high
     - With the NMOS island at y = 0.36 um, the tie's pSD is 0.18 um
       from the NFET gate (pSD.j, 0.30 um), the gate end cap 0.03 um
       from the tie Activ (Gat.d, 0.07 um) and 0.10 um from its contacts
       (Cnt.f, 0.11 um). No width change mends it.
     - The NMOS island starts at y = 0.48 um, and the row is written
       down from the rules (doc/image.rst).
     - signoff drc and abutment on sr_ring_stage_1; doc/image.rst
     - covered now
   * - R5
     - high
     - At W = 1.00 um the kit's flip-flop topology uses 1.35 times the
       energy per clock of sg13g2_dfrbp_1, and 1.28 times at 0.94 um,
       against a limit of 1.30.
     - W = 0.74 um for every device.
     - spec rows flop_energy_against_kit and ring_against_kit
     - ring_against_kit is covered now. In the signoff run in CI at
       commit 5df655f the ring ran 1.045 times as fast as the kit's at
       typ and 1.051 times at slow, with 0.79 times its energy per
       period. flop_energy_against_kit waits for sr_dffr_1
   * - R6
     - high
     - A tamper pull-down of image NMOS held on draws about 110 uA, and
       with a 5 kOhm mesh SENSE sits below the gate threshold, so FLAG
       sets with the mesh whole.
     - The pull-up is on only while CHECK is high, and the latch
       samples SENSE then. Its resistance is at least four times the
       tie's plus the mesh's.
     - spec rows tamper_sense_margin, tamper_idle_current,
       tamper_check_current, tamper_no_false_flag
     - waits for sr_tamper_latch_1
   * - R7
     - high
     - Without its filter the arbiter's lower grant peaks at 0.32 V in
       metastability. A mutual-exclusion row judged at half VDD passes,
       so the planted fault goes unseen.
     - Row arbiter_exclusive bounds the lower grant's peak at the
       balance skew to 100 mV, and the fault names that row.
     - fault arbiter_no_filter must fail spec:arbiter_exclusive
     - covered now. In the signoff run in CI at commit b3b49a3 the
       lower grant peaked at 5.0 mV at typ and 6.5 mV at slow, and the
       planted fault, a plain pull-up beside each filter, failed the
       row
   * - R8
     - medium
     - A ring stage with A and EN exchanged in both schematic and
       layout misses the Liberty arcs by more than 5% or 2 ps at only a
       few grid points, so the arcs check finds it by chance.
     - Row stage_chain_faster holds EN to Y at 1.05 times A to Y, and
       the fault names that row.
     - fault ring_stage_swap_cell must fail spec:stage_chain_faster;
       fault ring_stage_swap_layout must fail lvs
     - covered now. In the signoff run in CI at commit 5df655f the
       stage gave 1.110 at both corners, and the swapped copy 0.900
   * - R9
     - high
     - CI on two cores takes at least 81 minutes with one ngspice
       process per characterisation point, and a mesh cut that reruns
       the block flow.
     - The budget is kept in CPU minutes. Each arc runs in one ngspice
       process with alter loops, and the mesh cut damages only the
       copy's built GDS.
     - doc/ci_time.rst, measured with ``taskset -c 0,1``
     - covered now for the first cell
   * - R10
     - high
     - A grant that passes straight from ring A to ring B keeps the OR
       of the grants high, so the counter clock never falls and a step
       is lost, for skews up to 1.1 ns typical and 1.8 ns slow.
     - The handshake returns to zero: requests reach the arbiter only
       after the counter clock has been low for its minimum width, and
       each grant acknowledges on its own clock pulse.
     - handshake bench and block gate-level test at skews from 0 to
       2 ns
     - covered at gate level, where a copy without the ready gate lost
       steps at skews up to 1.5 ns at typ and 2.0 ns at slow; skew 0
       is a listed miss (A3); the handshake bench waits for sr_dffr_1
   * - R11
     - high
     - The flow's timing-driven placement removes the buffers of the
       direction delay chain, and every change of direction is then
       counted the old way.
     - The chain's cells and nets are dont_touch, and STA sizes the
       chain at the slow corner.
     - extracted block simulation reports the direction setup margin
     - the chain is dont_touch in the RTL and sized by block/sta.tcl,
       with 0.310 ns of setup margin at slow and 0.189 ns at typ before
       layout; the routed and extracted margin waits for the routed
       block
   * - R12
     - high
     - The flow's tie fanout repair puts a new tie beside SENSE, and the
       router joins the two pins directly, so a cut serpentine leaves
       SENSE tied and FLAG low.
     - The mesh net is drawn whole as special wiring, the tie and the
       latch are fixed, and tie fanout repair is skipped.
     - fault mesh_cut must fail routed; extracted tie-to-SENSE
       resistance against the drawn serpentine
     - waits for the tracker block and the tamper latch
   * - R13
     - medium
     - A saturating test counter stops at 63 after about 31 beats of a
       1% pair, and test no longer moves on every clock.
     - The test counter wraps modulo 64.
     - block gate-level test runs past 64 net steps
     - covered now: each run of unequal rates passes 65 net steps and
       fails without a wrap

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - high
     - The rings are placed as mirror images, but the router routes
       each net on its own. One ring with 1 fF more wire out of about
       70 fF runs about 1.4% slower on every chip, more than four
       sigma of the pair's mismatch, so almost every chip gives the
       same response. The pair rows still pass, because their bench has
       no block wiring.
     - The block's extracted simulation must fail when the two rings'
       frequencies differ by more than 0.1% with equal devices. The
       rings are to be routed so that one is a translated copy of the
       other, locked before the rest is routed.
     - extracted ring simulation of the routed block, ``make
       block-rings``; template check
     - covered now. The rings are translated templates with drawn
       wires, the template check fails on any difference between them,
       and ``make block-rings`` fails on an offset above 0.1% at either
       corner (doc/tracker.rst, E1)
   * - S2
     - high
     - A request reaches the arbiter only while the counter clock is
       low, so the grant falls one gate delay after the clock rises,
       whether or not the request register has cleared. A short
       acknowledge can leave the register set, and when the gate
       reopens the same ring edge is granted and counted again.
     - Four-phase handshake. The clock holds back only a request that
       is not granted, a granted request stays at the arbiter until its
       own register has cleared, and the acknowledge lasts until the
       register's output falls. The handshake bench and the gate-level
       test fail on an extra step as well as on a lost one.
     - block gate-level test at skews from 0 to 2 ns; handshake bench
     - covered at gate level: a copy whose granted request was not held
       failed 58 of 60 cases on a grant that fell while its request was
       high. The handshake bench waits for sr_dffr_1 and stands in the
       pending row sown_ring:spec:counter_clock_*
   * - S3
     - high
     - The counter clock rows can pass on a shorter loop than the block
       has. The delay chain runs twice per event, so a chain 0.6 ns
       longer in the block than in the bench turns 2.4 ns (417 MHz)
       into 3.6 ns (278 MHz), below the 400 MHz limit.
     - The handshake bench is the block's own event path, with the
       ready gate, the routed chain length and the routed wire loads.
       The extracted block simulation holds 1 over its loop time to the
       same limits (T5).
     - handshake bench; extracted block simulation
     - waits for the routed block and sr_dffr_1; STA of the synthesised
       block gives the loop before layout (doc/tracker.rst), and the
       rule stands in the pending rows sown_ring:spec:counter_clock_*
       and library:block:puf_tracker
   * - S4
     - medium
     - The CI budget counts the 30 mismatch samples of pair_spread and
       pair_balance once, though the rows name no corner, and uses a
       sample time measured before layout.
     - Partly wrong. A probe configuration with one row of
       samples = 3 over both corners made signoff 1.6c run
       typ_sample_1 to typ_sample_3 and no slow sample, so the samples
       run once. The sample time is right to question: a sample
       simulates about ten periods from a set initial state, and
       doc/ci_time.rst records the time measured on the extracted
       netlists.
     - doc/ci_time.rst, with the pair bench
     - covered now. In the CI run of commit 5df655f signoff ran 30
       samples, all at typ, at 19 s each on two cores

Findings of the review of the changed tracker plan
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - T1
     - high
     - Blockages over the ring areas shut out the one tie-high net that
       synthesis maps for every tied EN pin and for the request
       registers' D pins, so detailed routing fails. A net with one
       driver cannot have identical shapes in both rings.
     - Each ring is a template with its own tie-high cell and EN
       wiring. ``enable`` enters at the same relative stub, and the
       first prescaler stage sits outside the blockage.
     - routed check of puf_tracker
     - covered now. The routed check passed DRC and LVS of the block in
       the CI run of commit c491ae6
   * - T2
     - high
     - One femtofarad on one node slows a 15-stage ring by about 1.3%,
       so the 0.1% offset limit is about 0.08 fF. 0.34 um of a routed
       neighbour at minimum Metal2 space, four Metal4 crossings, a
       power strap's via stack over one ring only or a mesh segment
       each exceed it.
     - A blockage on every routing layer with a 2 um halo, a grounded
       guard in the template, the mesh kept out of the halos, and a
       translation by an even number of rows or a multiple of the
       75.6 um strap pitch.
     - extracted ring simulation, offset at most 0.1%
     - covered now. The template check holds the halo of the box and
       of each piece of a ring net, the translation and the supply
       shapes in both box halos alike, and ``make block-rings`` holds
       the offset (doc/tracker.rst, E1)
   * - T3
     - high
     - The budget gives 20 CPU minutes to characterisation, but a
       constraint point of a flip-flop costs 0.3 to 1 s of ngspice
       whether or not it shares a process, so the flip-flop alone could
       take 46 to 65 CPU minutes at two corners.
     - Fewer points. Constraint tables are 4 x 4 as the kit's, each
       bisection takes about eight steps in a window that the previous
       point narrows, and transient windows are short. The budget line
       is measured with the flip-flop.
     - doc/ci_time.rst with the flip-flop's characterisation time
     - waits for sr_dffr_1
   * - T4
     - medium
     - CI routes the block before the sequential cells exist, so on a
       clean checkout the flow stops on a LEF cell with no GDS, and the
       delay chain's STA has no Liberty for the flip-flop.
     - CI builds the layout, GDS, LEF and extraction of every cell
       first. The block uses the committed Liberty of every cell, which
       the rebuilt check holds equal to the one built later in the run.
     - CI on a clean clone
     - covered now for the cells built so far, in the CI run of commit
       c491ae6. sr_dffr_1 is not built yet
   * - T5
     - medium
     - The block's rings deliver at most two events per prescaled
       period, so its event rate can never reach 400 or 250 MHz, and a
       limit on it fails every run.
     - The block's figure is 1 over the loop time from a request to the
       return of ready, for the later event of a simultaneous pair.
     - extracted block simulation
     - waits for the routed block; the loop time before layout is in
       doc/tracker.rst

Findings on sr_ring_stage_1 in use
----------------------------------

These came from using the first cell as a library user would, in a
placed block and through the views.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - U1
     - high
     - The detailed router found no access point on pin A of any
       stage in a placed block of 30 stages, and global routing stopped
       with DRT-0073. Y's Metal2 ran 0.01 to 0.055 um from the Metal2 of
       every Via1 landing on A, where the Metal2 space is 0.21 um.
     - Y's Metal2 runs at x 0.195 to 0.395, left of A, from a Via1 on a
       Metal1 leg. Each input is a 0.25 um column that holds a whole
       Via1 landing. LEF pins are Metal1 only. doc/image.rst states the
       pin rules for every personalisation.
     - tests/pinaccess, on every row cell beside kit cells in both row
       orientations; it must fail on the first layout's LEF. A probe
       block of two 15-stage rings of the repaired cell in
       OpenROAD-flow-scripts, kept out of the repository, finished
       detailed routing with no violation and no pin without an access
       point.
     - covered now
   * - U2
     - medium
     - Port A's use changed from signal to power in the
       personalisation gives a LEF with USE POWER on input A. Only the
       rebuilt check sees it, so ``make views`` would commit it, and
       the sign-off lef check does not compare a pin's use or direction
       with the other views.
     - A LEF pin check holds each pin's DIRECTION and USE to the
       schematic's ports and the Liberty pin directions, with VDD as
       power and VSS as ground.
     - tests/lefpins, on every cell; it must fail on a copy with A as
       USE POWER
     - covered now
   * - U3
     - medium
     - A kit cell that a bench compares against is extracted with
       capacitors only, while the library's cells are extracted with
       RC, so the comparison favours the kit cell.
     - Each such kit cell has a [[cell]] entry with parasitics = "rc".
       signoff then also judges it in logic, liberty and arcs as if it
       were a library cell, and those items stand in 'tool:' rows of
       signoff/pending.
     - ring, flop and toggle benches, which compare against the kit
     - the extraction is set now; the benches come later

Findings of the ring benches
----------------------------

These came from writing and running the ring, stage and pair benches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - V1
     - medium
     - In ngspice's control language, ``let a_faster = a_freq >
       b_freq`` sends the output of ``let`` to a file named b_freq, so
       a_faster took ring A's frequency, about 9.3e8, and pair_balance
       read that as the share of samples with ring A faster.
     - The pair bench compares with ``gt``.
     - spec row pair_balance, whose upper bound of 0.8 fails any
       figure that is not a share
     - covered now
   * - V2
     - low
     - With the time step left to ngspice's error control under a
       20 ps limit, the ring bench gave a frequency 1.8% below a run
       limited to 1 ps at typ.
     - The ring and pair benches limit the step to 5 ps, which moved
       the frequency by 0.1% from the 1 ps run at a quarter of its
       run time.
     - no test sees an error of 1.8%. The step comparison was a set
       of runs of the ring deck outside signoff (doc/cells.rst)
     - fixed, with no test

Findings of the arbiter
-----------------------

These came from drawing, characterising and benching sr_arbiter_1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - A1
     - high
     - The resolution time at 1 ps past the balance, with 5 fF on each
       grant, misses the 400 ps limit at slow. Before layout, one
       device at each position gave 288 ps at typ and 526 ps at slow; a
       doubled filter gave 373 ps and 693 ps, its gates and sources
       loading the latch outputs. Runs of schematic variants outside
       the repository.
     - A second request NMOS in parallel in each NAND: 255 ps and
       463 ps before layout. After layout the cell gives 280 ps at typ
       and 518 ps at slow. The variants of ``make arbiter-variants``
       show that the cell's wiring adds 158 ps at slow to its devices'
       360 ps, that a buffer after each filter does not help, and that
       two NAND tiles on each side resolve in 299 ps in their devices
       alone. None is drawn yet (K1, W1 to W3).
     - spec row arbiter_resolution, and the second deck of
       benches/arbiter_check.tcl within 10%
     - open: pending row with the figure
   * - A2
     - medium
     - With vectors that began by raising REQ_A, signoff's arcs check
       left REQ_A to GNT_A rising with REQ_B low, and GNT_A's energy,
       unsimulated, saying no allowed input sequence shows them. An
       unjudged first step with both requests low changed nothing, and
       vectors that began with REQ_B moved the gap to GNT_B.
     - The vectors raise each request from idle after an earlier step:
       REQ_B first and once more at the end.
     - signoff arcs, whose note no longer names an arc of sr_arbiter_1
     - covered now
   * - A3
     - medium
     - Both requests rising in the same instant from idle leave the
       latch at its balance, which the statetable gives as X on both
       grants, so a gate-level simulation that brings two request
       edges together at exactly one time sees X.
     - None in the cell: which side wins at the balance is set by
       noise and mismatch, which no model predicts. The tracker's
       gate-level tests must keep request edges apart by at least the
       SDF's resolution, or count an X as a failed case.
     - tests/char, the model's tie case; the tracker's gate-level test
     - waits for the tracker block
   * - A4
     - low
     - signoff sets SIGNOFF_HEADER for a deck bench's post script but
       writes no file there, so a post script that includes it fails.
     - benches/arbiter_check.tcl takes the header from the lines of
       the bench's run deck before its cells, which hold the same
       models, seed, temperature and supply.
     - tests/benches/test_arbiter.tcl, the case without a header file
     - covered now

Findings of the tracker's RTL and gate-level test
-------------------------------------------------

These came from synthesising puf_tracker, timing it and simulating its
netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - B1
     - high
     - The handshake loop takes 2.631 ns at typ and 4.179 ns at slow in
       STA before layout, more than a quarter of 8 ring periods (2.105
       and 3.448 ns). The chain runs twice in the loop and the setup
       margin needs it, so no chain length closes the gap.
     - The prescalers divide by 16, as the second review allowed (S3),
       which leaves 1.580 ns at typ and 2.718 ns at slow.
     - block/sta.tcl prints the loop, the budget and the slack at each
       corner; doc/tracker.rst
     - covered. On the routed block of commit c491ae6 the loop is
       2.750 ns at typ and 4.386 ns at slow, inside the budget
       (doc/tracker.rst). The fast reset of L1 brought the loop within
       a quarter of 8 ring periods, and the prescalers divide by 8
       from commit 0fdcfdb
   * - B2
     - high
     - OpenSTA breaks each combinational loop of the block at an arc of
       its own choosing and gives it no delay, which left arcs of the
       OR gate, a ring stage and the request gates at zero in paths and
       in the SDF.
     - block/sta.tcl cuts the loops itself at load pins, keeps each
       cut pin's load on its net, and stops if a loop is left.
     - block/sta.tcl; block/bench/icarus_sdf.tcl warns on any zero arc
     - covered now
   * - B3
     - high
     - Icarus reads each SDF delay in the time unit of the cell's
       Verilog module, ignoring the SDF's TIMESCALE, so the library's
       cells, in 1 ps units, ran about a thousand times too fast. It
       also skips every conditional path, and the arbiter has no other
       kind.
     - block/bench/icarus_sdf.tcl writes a copy of the SDF with each
       cell's delays in its module's unit, and merges conditional paths
       into plain ones with the largest delay of each edge.
     - tests/block/test_icarus_sdf.tcl
     - covered now
   * - B4
     - medium
     - Icarus runs no timing checks, so a short acknowledge always
       clears its register in simulation, and a copy of the block whose
       granted request was not held passed every case.
     - The bench logs a grant that falls while its request is still
       high, and the checker fails on it.
     - block/bench/check_steps.tcl and its tests
     - covered now

Findings of the routed tracker
------------------------------

These came from placing and routing puf_tracker with OpenROAD-flow-scripts
and the ring templates of block/template.tcl.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - P1
     - high
     - The template nets are special nets, which the global and
       detailed routers leave alone. A stub drawn on ``enable`` would
       leave the router to join its routed wire to special wiring of
       the same net, which the flow was not tried on.
     - Each ring has an entry buffer, sg13g2_buf_1, at the same place
       left of its halo. The router routes ``enable`` to the two
       buffers' inputs, and the stub from each buffer's output to
       stage 0's EN is drawn in the template.
     - template check (the buffers' offsets and the stub's shapes);
       gate-level cases on the routed netlist
     - covered now
   * - P2
     - high
     - The placer's check counts a special wire over a cell's pin layer
       as a blocked site. With the ring wires drawn before placement,
       all 36 template cells failed "Blocked layers" and the flow
       stopped at detailed placement. Fixed cells under a placement
       blockage failed "Placed in rows" as well.
     - After the power grid, block/template_place.tcl only reserves:
       it fixes the cells, marks the nets special, blocks routing over
       the template and its halo and over each wire outside the halo
       with 0.3 um clearance, and fills the guard slots with the
       template's own fill cells. Placement is blocked in the halo
       only. block/template_wire.tcl draws the wires after fill, before
       the flow writes 6_final.odb.
     - ``make block``; routed check
     - covered now
   * - P3
     - high
     - A TopMetal1 strap crosses both templates and drops supply via
       stacks onto the rails. The guard's first top bar, on Metal2 over
       the VDD rail, touched the stack's Metal2, and the routed LVS
       found VDD and VSS shorted.
     - The top bar runs at 3.20 to 3.40 um, under the VDD rail and
       0.235 um from the stack. The stacks fall alike in both rings, as
       the translation keeps the strap's x, and the template check
       compares the supply shapes in both halos.
     - routed check (LVS); template check
     - covered now
   * - P4
     - medium
     - A Via2 pad on Metal2 is 0.21 um wide. On the stage's 0.20 um
       Metal2 for Y, and beside the stack on A, it left 0.205 um of
       Metal2 space, 30 M2.b errors in the routed DRC.
     - The pickup on Y sits 5 nm left of the strip's centre and the
       stack on A 5 nm right of the pin's.
     - routed check (DRC)
     - covered now
   * - P5
     - medium
     - repair_design stopped with RSZ-3006 on the run reset net
       run_n, whose loads are dont_touch registers.
     - block/connect.tcl makes run_n dont_touch, so its slew is left as
       synthesis drew it, and the routed SDF carries it into the
       gate-level cases.
     - ``make block``; gate-level cases on the routed netlist
     - covered now
   * - P6
     - medium
     - OpenRCX writes no parasitics for special nets, so in the routed
       SDF the ring nets carry their pin loads only, and the gate-level
       cases run the rings without their wiring.
     - None in the gate-level flow, whose rings are driven by the bench
       at fixed periods. The rings with their wiring are the extracted
       ring simulation's, and the gate-level cases and the loop budget
       take its ring period.
     - ``make block-rings``; block/sta.tcl and block/bench/run_cases.tcl
       read its figures
     - covered now
   * - P7
     - medium
     - block/sta.tcl's test for a loop left after its cuts read the
       return value of sta::with_output_to_variable instead of the
       report that it captures, so it could never fail.
     - It reads the captured report. Both blocks pass it.
       block/loop_cuts.tcl now holds the cuts, so that a test can run
       them on a small netlist.
     - tests/block/test_loop_cuts.tcl, a loop left uncut and every loop
       cut
     - covered now
   * - P8
     - medium
     - repair_design put two sg13g2_buf_1 after direction_buffer on the
       routed block, and the direction's setup margin at typ fell from
       0.189 ns to 0.040 ns.
     - block/connect.tcl makes the net direction dont_touch. The routed
       margin is 0.188 ns at typ and 0.309 ns at slow.
     - block/sta.tcl on the routed block
     - covered now
   * - P9
     - low
     - The TopMetal2 straps alternate VDD and VSS every 37.8 um. A VDD
       strap runs 23.8 um above ring A, and none above ring B, which
       lies near the top of the core.
     - None. The strap is far outside the halo, and the template check
       compares the supply shapes within the halos only.
     - extracted ring simulation, offset at most 0.1%
     - covered now. The whole block is extracted, so the strap's
       coupling is in the offset, which stays far under the limit
       (doc/tracker.rst)

Findings of the extracted rings
-------------------------------

E1 and E2 came from an extraction of the routed tracker at commit
11cb8ee during the review of the plan. The others came from building
that extraction into ``make block-rings`` (block/ring_extract.tcl,
ring_cut.tcl and ring_sim.tcl) and redrawing the templates.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - E1
     - high
     - Ring A ran 0.140% faster than ring B at typ and 0.143% at slow,
       over the 0.1% limit. Ring B's tap carried 0.144 fF more than
       ring A's. The tap left the template to reach the first prescaler
       stage, and routed nets passed beside that stretch outside the
       halo. The template check passed, as it looked within 2 um of the
       template box only. The scripts of ``make block-rings``, run once
       by hand on the routed block that commit 11cb8ee builds, give
       +0.137% at typ and +0.140% at slow, with taps of 6.220 and
       6.364 fF.
     - The prescaler stage sits at the edge of the box halo. The tap
       leaves the row upward and reaches the clock pin from above, 2 um
       clear of the prescaler's other pins. Every piece of a chain node
       or of the tap is blocked 2 um around on every routing layer, and
       the template check fails on a shape of another net or a cell
       within 2 um of any such piece.
     - ``make block-rings``, offset at most 0.1% with a second method;
       the template check and its cases; tests/rings with the patch
       that loads one tap
     - covered now
   * - E2
     - high
     - The block's rings ran at 0.670 GHz at typ and 0.415 GHz at slow,
       0.72 times the ring bench, because each chain node carried 2.1
       to 2.2 fF against 1.06 fF in the cells. The gate-level cases and
       the loop budget took the ring period from Liberty.
     - The stages are mirrored (MY) so that each stage's Y faces the
       next stage's A. Each hop is one Metal2 wire at 1.505 um from the
       stage's own Metal2 for Y to a Via1 on A. EN is tied at the top
       of its column to a Metal3 bus, above the hops. The guard's top
       bar, 0.12 um from the tap's run, is gone. The gate-level cases
       and the loop budget read the period from ``make block-rings``.
     - ``make block-rings`` reports each ring against the bench, with
       the goal of 0.85
     - not met. The rings run 0.821 times the bench at typ and 0.818
       at slow at commit 0fdcfdb, listed as known misses in
       block/ring_sim.tcl. A chain node still carries 1.54 fF and the
       tap 5.96 to 5.99 fF (doc/tracker.rst)
   * - X1
     - high
     - Magic's extresist moves each coupling capacitor of a net onto
       the substrate, and ext2spice keeps the coupling capacitor as
       well (Magic issue 550). A chain node carried 3.9 fF in the RC
       netlist against 2.14 fF in the C netlist of the same extraction.
     - block/ring_cut.tcl takes the devices and resistors from the RC
       netlist and every capacitor from the C netlist, spread over each
       net's resistor nodes in proportion to Magic's node capacitance.
       Each net keeps the C netlist's total.
     - tests/rings, a hand case of the spread and of the totals
     - covered now
   * - X2
     - high
     - The kit's MOSFET models default to pre_layout=1, which adds an
       estimate of the gate overlap for a schematic. Magic's netlist
       does not set it, so the extracted rings counted the overlap
       twice: the block of commit 11cb8ee ran at 0.562 GHz at typ.
     - block/ring_cut.tcl marks every device pre_layout=0, as the
       netlists of ``signoff extract`` are. The rings of commit 11cb8ee
       then run at 0.668 and 0.667 GHz at typ and 0.414 and 0.413 GHz
       at slow, near the review's 0.670 and 0.415 GHz, with the offsets
       of E1.
     - tests/rings, every kept device carries pre_layout=0
     - covered now
   * - X3
     - medium
     - A cut ring with its tie and prescaler reaches the operating point
       only by source stepping, after ngspice warns that gmin stepping
       failed. The characteriser's reader takes any "failed" as a
       fault.
     - block/ring_sim.tcl accepts those two warnings, and only when the
       run ends with its closing line.
     - tests/rings, log cases
     - covered now
   * - X4
     - medium
     - With every resistor of Magic's network and each capacitor spread
       over every pair of resistor nodes, one ring took 6 minutes of
       ngspice for 18 ns at typ, against 26 s with lumped nets.
     - Resistors under 1 Ohm are shorted. A capacitor between two
       resistive nets is spread in order over both nets' nodes, one
       piece fewer than their node counts together, and pieces between
       the same two nodes are summed. A ring takes about 30 s at typ
       and 45 s at slow.
     - ``make block-rings``; doc/ci_time.rst
     - covered now
   * - X5
     - low
     - The template check compares the supply shapes within the box
       halos only. A supply via stack beside the tap's stretch outside
       the box, in one ring only, would pass it.
     - None in the check. The whole block is extracted, so such a stack
       would show in the offset of ``make block-rings``.
     - ``make block-rings``
     - covered by the extracted offset only

Review of the redrawn templates and the extracted rings
-------------------------------------------------------

One reviewer who saw the plan, this change and the build read the
templates, the template check and the three scripts of ``make
block-rings``, and tried some cases by hand on copies outside the
repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - F1
     - medium
     - The block's GDS has no metal fill, and nothing keeps the kit's
       filler out of the halos. Fill tiles about 0.42 um from a chain
       node or the tap, in a pattern that need not repeat 75.6 um
       higher, could exceed the 0.08 fF that the offset allows.
       Reasoning only, the filler was not run.
     - Proposed: draw the kit's nofill layers over each halo and piece
       halo, and run the template check and ``make block-rings`` on a
       filled copy.
     - none yet
     - open
   * - F2
     - medium
     - Magic's coupling reaches 8 um and falls off as one over the
       distance. A Metal4 wire 2 um beside an 8.7 um Metal4 line
       couples 0.215 fF in the reviewer's test structure. A routed net
       3.4 um from ring A's tap couples 0.027 fF in this build, another
       near ring B's 0.011 fF. A passing template check therefore does
       not by itself hold the offset.
     - None in the check. The extracted offset is the judge, and it
       covers the whole block.
     - ``make block-rings``
     - covered by the extracted offset only
   * - F3
     - low
     - The second method counts coupling between chain nodes as ground
       capacitance, while a neighbour's opposite swing makes it weigh
       1.58 times as much (0.1 fF between node_5 and node_6 of a copy:
       +4.586 ps against +2.90 ps predicted). An offset made of
       neighbour coupling could fail the agreement inside the limit.
       The method runs at typ only.
     - Proposed: split the capacitance table into ground and coupling
       and probe a coupling once.
     - the fault patch plants a ground load only
     - open
   * - F4
     - low
     - The 5 ps step lengthens a ring's period by about 0.30% (1.309319
       against 1.305437 ns with 1 ps), and leaving out the prescaler's
       internal loads by about 0.34%. The offset moves by 0.0001
       points and the ratio to the bench by 0.001, since the bench's
       ring shortens with the step too.
     - None. The bias reaches the loop budget and the gate-level cases
       as a period about 0.6% long, against a loop slack of 2.4 ns at
       typ.
     - stated in doc/tracker.rst
     - accepted
   * - F5
     - low
     - The known miss of the frequency goal had no floor, so a return
       to the Metal3 hops (0.718) would still have passed.
     - Each listed miss carries a floor, 0.81 at both corners, and a
       ratio under it fails.
     - tests/rings, cases just under and over a floor
     - covered now
   * - F6
     - low
     - The cut rings run on ideal supplies, one ring at a time. About
       15 Ohm more in one ring's supply path would move the offset by
       0.1%. Reasoning only.
     - None. The rails, the strap's via stack and its x are alike in
       both templates.
     - none
     - open
   * - F7
     - low
     - The tap's route and blockages assume the pins of sg13g2_dfrbp_1.
       With sr_dffr_1 as the first prescaler stage, D or RESET_B may
       fall under the blockage, and the router would find no access.
     - Take the route from the master's pins when sr_dffr_1 takes the
       place.
     - the template's landing check fails on a missed CLK only
     - open, for the change to sr_dffr_1
   * - F8
     - low
     - Magic names some resistor nodes differently in the two rings,
       and the spread pairs coupling pieces by name, not by place. The
       effect is at most about 0.005%, with resistances under 40 Ohm.
     - None.
     - none
     - accepted
   * - F9
     - low
     - The tap load patch acts in the cut, so no layout fault passes
       through the labels, Magic and the cut.
     - A second test draws a 2 um Metal4 wire 0.30 um beside ring B's
       tap on a copy of the routed GDS and runs the extraction, the
       cut and the simulation on it.
     - tests/rings/test_ring_layout_fault.tcl
     - covered now
   * - F10
     - low
     - doc/tracker.rst gave a predicted offset from a run before the
       last change of the cut.
     - The figures are taken again from one run and name it.
     - doc/tracker.rst
     - covered now

Findings of the fast-reset delay chain
--------------------------------------

L1 to L5 came from the third review of the plan, in which one reviewer
traced the changed loop in OpenSTA on a copy of the block. The others
came from building the chain, timing it and simulating the block with
it. The figures of the status column are those of doc/tracker.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - L1
     - high
     - The routed handshake loop was 2.750 ns at typ and 4.386 ns at
       slow on the block of commit c491ae6, 364 and 228 MHz against
       the counter clock limits of 400 and 250 MHz. About 0.97 and
       1.53 ns of it was the fall of counter_clock through the delay
       cells, which only the rise needs.
     - The delay chain has a fast reset. Each stage is an AND of the
       stage before and the OR of the grants, so counter_clock falls
       one gate after the grants.
     - block/sta.tcl on the routed block; the handshake bench
     - covered by STA. The routed loop is 2.295 ns at typ and
       3.651 ns at slow, 435.8 and 273.9 MHz. The
       handshake bench waits for sr_dffr_1
   * - L2
     - high
     - OpenSTA times an AND's rise from its earliest input, so the
       chain read as one stage on the rise and as the whole ripple on
       the fall.
     - block/sta.tcl disables the arcs from the reset inputs of every
       stage but the last once the SDF is written.
     - block/sta.tcl; tests/block/test_chain.tcl
     - covered now, with L6
   * - L3
     - high
     - Eight to ten stages of about 80 ps were planned, but a stage
       rises in 0.075 ns at typ and 0.121 ns at slow, and an OR that
       drives every reset input slows the loop beyond the buffer chain.
     - About six stages, and only the last takes the OR directly. The
       others clear from a buffer of it.
     - block/sta.tcl on both netlists
     - covered now. Four AND stages after the buffer are the fewest
       that leave the direction a stage's delay of setup margin at
       both corners, 0.094 ns at typ and 0.154 ns at slow
       before layout
   * - L4
     - high
     - A margin of 1.25 times the limits in STA cannot be met, since a
       fall of no delay still leaves a loop of about 1.2 times the
       limits.
     - STA holds the routed loop to 1.05 times the limits, and the
       extracted handshake bench judges the limits themselves.
     - block/sta.tcl fails under 1.05 times the limit read from
       signoff/sown_ring.limits.toml; tests/block/test_stages.tcl
       with loops just past the bound and the corners in both orders
     - covered now. The routed block reaches 1.09 times the
       limit at typ and 1.10 at slow
   * - L5
     - low
     - The event-path table said three flip-flops dividing by 8, while
       the loop did not fit a quarter of 8 ring periods.
     - The table said divide by 16, and divide by 8 only once a
       measured loop fits.
     - doc/tracker.rst
     - covered now. With the fast reset the loop fits, and the
       prescalers divide by 8
   * - L6
     - high
     - With the reset arcs of every stage but the last disabled, the
       register's early clock still ran through the last stage's OR
       input, one stage instead of the ripple. The setup margin of the
       direction read -0.205 ns at typ on the synthesised netlist of a
       five-stage variant, not committed, whose margin through the
       ripple was 0.177 ns.
     - block/sta.tcl disables the last stage's reset arc as well, once
       the loop and period sums have read it. The sums take the fall
       through that arc by name.
     - tests/block/test_chain.tcl: with every reset arc off the early
       and late clocks follow the ripple, with the last one on the
       early clock takes one stage
     - covered now
   * - L7
     - medium
     - OpenSTA writes a disabled arc into the SDF as zero delay, and
       reads a disabled arc whose delay it never calculated as zero. An
       SDF written after the disables would run the chain's clear in no
       time at gate level.
     - block/sta.tcl writes the SDF first, takes every sum before it
       disables the arcs that the sum reads, and a sum fails on an arc
       of zero delay. block/bench/run_cases.tcl fails on any arc of zero
       delay in an SDF, where it warned before.
     - tests/block/test_handshake_faults.tcl with chain_1's reset arc
       at zero in a copy of the SDF
     - covered now (D4)
   * - L8
     - low
     - In the slow gate-level runs of commit b908f71, counter_clock fell
       148 ps after the release, before any event. It was the
       power-up X leaving counter_clock through the four delay cells
       after the bench had started watching, not an edge.
     - The checker fails on any counter clock edge before the first
       event, and the bench on any handshake net still unknown at the
       release. The fast reset clears counter_clock one gate after the
       grants, at 1368 ps in the same printout on the four-stage chain.
     - tests/block/test_check_steps.tcl with the slow log of b908f71
     - covered now
   * - L9
     - low
     - Splitting the direction's 14 multiplexer selects over two
       sg13g2_buf_4, or one sg13g2_buf_8, loads grant_a, which
       sr_arbiter_1 drives and which lies twice in the loop. At the
       same sizing rule the loop gained at most 0.009 ns at typ and
       0.022 ns at slow before layout.
     - None now. The direction keeps one sg13g2_buf_4. A buffer after
       each of the arbiter's filters, as the arbiter's next
       personalisation may add, would take the load off the latch.
     - block/sta.tcl on variants of the RTL, not kept
     - open, a small gain
   * - L10
     - medium
     - On the routed block of the divide by 8, test[2] passes one more
       buffer that the flow added and settles 0.41 ns after test[1] at
       slow. The bench, which logged the outputs once quiet for 200 ps,
       logged one up step as a step of -3 and then +4, and four slow
       cases failed.
     - The bench waits 600 ps, above the skew of the outputs and below
       the shortest counter clock period of 1.8 ns.
     - ``make block-sim`` on the routed block
     - covered now
   * - L11
     - medium
     - The routed block of the divide by 8 runs ring A -0.0406%
       against ring B at typ, where the block of commit 2c9a116 ran
       -0.0011%. run_n runs on Metal3 along the whole of ring A's halo,
       0.31 um below it and 1.15 um above it, and couples 0.063 fF
       over ring A's chain nodes, which ring B's do not see.
     - None now, since the offset is within the 0.1% limit. A routing
       blockage on each side of both halos, or a wider halo, would keep
       such a net off one ring only (F2).
     - ``make block-rings``, which fails above 0.1%
     - open, within the limit
   * - L12
     - low
     - The two faulty copies of the netlist that showed that the cases
       catch the faults of the second review had been run outside the
       repository.
     - tests/faults holds them as patches of the synthesised netlist,
       each beginning with lines saying it is a deliberate test bug.
     - tests/block/test_handshake_faults.tcl runs two cases at both
       corners on each patched copy, and each must fail
     - covered now

Review of the fast-reset delay chain
------------------------------------

One reviewer who saw the plan, this change and the build timed the
chain in OpenSTA and ran the gate-level cases on copies outside the
repository, among them a copy of the routed slow SDF whose chain resets
fell 2.5 ns late.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - D1
     - medium
     - Nothing checked that every stage is low before the next grant.
       The follow cases meet the same timing as the clock_high cases,
       since the waiting request meets ready's rise in both, and with
       the resets 2.5 ns late only the cases of a ring A grant after a
       ring B grant failed. A ring B step cannot show a stage left
       high, as the direction is low already.
     - block/sta.tcl sums each stage's clear through the cells that
       feed its reset input, and the earliest next grant through the
       last stage's fall, the ready gate and the request path, and
       fails when the clear comes later. The follow cases stay, and the
       fault patch chain_late_clear.patch puts four delay cells in the
       resets.
     - tests/block/test_handshake_faults.tcl: block/sta.tcl fails on
       the clear margin and follow_a on a wrong test, at both corners
     - covered now
   * - D2
     - medium
     - Four stages leave the direction 0.132 ns of setup margin
       at typ and 0.211 ns at slow on the routed block. In a run on
       a copy of it, delays derated by 10%, the data late and the clock
       early, left 0.018 and 0.032 ns, and less than none before
       layout. The rate bound
       leaves about one stage of loop at typ.
     - block/sta.tcl also reports the setup margin with a 5% derate and
       fails below zero.
     - block/sta.tcl on both netlists
     - covered by the runs. No test puts the derated margin just past
       zero
   * - D3
     - medium
     - The divide by 8 holds only while the rings stay below
       0.871 GHz at typ and 0.548 GHz at slow, 14% and 16%
       above the block's. The bench's ring, 0.93 and 0.58 GHz, would
       not fit. Two events at once also meet the arbiter's contested
       resolution, up to 518 ps at slow (A1), in place of its plain
       arc.
     - doc/tracker.rst gives the break-even frequencies, and block/sta.tcl
       fails when the loop outgrows its budget, upon which the
       prescalers return to divide by 16. The pair of loops with the
       contested resolution still fits half the prescaled period.
     - block/sta.tcl; ``make block-rings``
     - open, watched by block/sta.tcl
   * - D4
     - low
     - The first account of L7 said that the sums would read zero in
       block/sta.tcl. There the SDF has calculated every delay before
       the disables, and a disabled arc keeps its delay. The hazard is
       an SDF written after them.
     - The comment in block/chain.tcl and row L7 say so, and
       run_cases.tcl fails on an arc of zero delay.
     - as L7
     - covered now
   * - D5
     - low
     - tests/block/test_chain.tcl allowed 0.1 ns between the early
       clock and the ripple, more than one stage of its netlist
       (0.07 ns), so a clock that skipped a stage would have passed.
     - The test allows 0.03 ns, and a stage fed through a cell of two
       inputs fails in block/chain.tcl.
     - tests/block/test_chain.tcl
     - covered now
   * - D6
     - low
     - block/sta.tcl's sums count no wire where no timing edge joins two
       hops, so a buffer that the flow put between two hops would drop
       out of the loop. Each part of the loop also starts afresh, which
       leaves out four wires, about 0.015 ns on the routed block.
     - None yet. run_cases.tcl fails when a probed net of the routed
       block is not on the synthesised netlist's pins, counter_clock
       and both grants among them.
     - none yet
     - open
   * - D7
     - low
     - The settle time of 600 ps was argued against the gap between
       steps alone. It is the settle time plus the outputs' lag behind
       the clock that must stay under the shortest counter clock
       period. At typ before layout the lag reached 0.86 ns against
       1.80 ns, which leaves 0.34 ns.
     - The comment in run_cases.tcl and doc/tracker.rst say so. A wait
       too long merges two steps into one of 2, which fails, so it
       cannot hide a fault.
     - ``make block-sim``
     - covered now
   * - D8
     - low
     - tests/block/test_handshake_faults.tcl runs no control case on the
       unpatched netlist, and patches the synthesised netlist only.
     - ``make block-sim`` runs every case on both unpatched netlists
       before the tests. No fault runs on the routed netlist.
     - ``make block-sim``
     - open for the routed netlist
   * - D9
     - low
     - The RTL comment justified the divide by 8 with the loop of the
       routed block that still divided by 16.
     - The comment points to doc/tracker.rst, which gives both runs.
     - doc/tracker.rst
     - covered now

Findings of the arbiter variants
--------------------------------

K1 came from the third review of the plan. The others came from the
variants of ``make arbiter-variants`` at commit 01274a9 (doc/cells.rst,
Variants), from the arbiter bench with the kit arbiter beside the cell
(the signoff run in CI at that commit), and from probes outside the
repository, named where they are used.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - K1
     - high
     - sr_arbiter_1 resolves in 518 ps at slow against 400 ps. On the
       same bench, extracted, the kit arbiter of two cross-coupled
       sg13g2_nand2_1 with an sg13g2_inv_1 on each output resolves in
       182 ps at typ and 347 ps at slow but raises the lower grant to
       213 mV at the balance. With an sg13g2_nor2_1 filter it still
       overlapped by 124 to 141 mV, and with a raised-threshold filter
       it resolved in 631 ps at slow. The limit needs a lower latch
       time constant.
     - The bench runs the kit arbiter beside the cell: 182 and 347 ps,
       213 and 210 mV. The variant two_nand_tiles, six tiles
       (43.55 um2), resolves in 299 ps at slow in its devices alone.
       In runs outside the repository, with shared diffusion areas in
       its devices view and 2.0 fF from each latch output to VSS and
       0.8 fF between them, which bring the drawn schematic to 498 ps
       against its extracted 518 ps, it gave 350 ps, and with 3.0 and
       1.0 fF, 378 ps. The area
       goal yields to six tiles if that layout meets the limit.
     - arbiter bench at typ and slow; ``make arbiter-variants``
     - open: the six-tile layout is not drawn, pending row with the
       figure
   * - W1
     - medium
     - The plan and A1 took the grant's load, charged from the other
       latch output through the filter, for what slows the latch. The
       buffered variant, with two inverters after each filter, keeps
       the drawn latch's time constant to 0.1 ps and resolves 87 ps
       later at slow. The filter waits for the losing latch output to
       rise through its feedback PMOS, whatever it drives.
     - No buffer after the filters. Any delay on the grant path counts
       twice in the handshake loop.
     - ``make arbiter-variants``
     - covered now
   * - W2
     - high
     - The drawn cell's wiring adds 158 ps at slow to its devices'
       360 ps. Each latch output carries 2.6 fF of wiring in the netlist
       that ``signoff extract`` wrote at commit 9c3ad13, 0.8 fF of it
       to the other latch output, which counts twice because the two
       outputs move apart. With every wiring capacitor of that netlist
       set to zero, outside the repository, the cell resolved in
       352 ps.
     - A new layout keeps the two latch outputs short and apart, and is
       judged by its extracted figure. A variant's devices view sets
       what is left for the wiring.
     - spec row arbiter_resolution on the extracted cell
     - open
   * - W3
     - medium
     - The schematic view, in which the plan compared variants, gives
       the kit's model its own estimate of overlap and fringe
       capacitance. It puts the drawn cell 55 ps under its extracted
       figure at slow, and a schematic of the kit arbiter with the
       device sizes of the kit's CDL 32 ps over its extracted 347 ps,
       so it ranks the image's wiring wrongly against the kit's.
     - ``make arbiter-variants`` reports a devices view beside the
       schematic view, with pre_layout set to 0 as in an extracted
       netlist.
     - ``make arbiter-variants``
     - covered now
