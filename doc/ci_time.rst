CI time
=======

CI must end within 60 minutes on a machine with two cores (design
review R9). Each change that adds a cell, a bench or a block step
measures the whole CI run on a clean clone, confined to two cores, with
an empty HOME:

    taskset -c 0,1 bash .ci/run

The measurement gates nothing.

.. list-table::
   :header-rows: 1

   * - commit
     - contents
     - wall time
     - CPU time (user + system)
     - verdict
   * - b07d36f
     - image, sr_ring_stage_1 with LEF, Liberty at typ and slow, own
       tests, signoff run
     - 1 min 48 s
     - 3 min 10 s
     - SIGNOFF OPEN, through pending rows only
   * - 8708302
     - repaired sr_ring_stage_1, pin access and LEF pin checks with
       their cases, kit cells extracted with RC
     - 2 min 47 s
     - 3 min 59 s
     - SIGNOFF OPEN, through pending rows only
   * - 5df655f
     - ring, stage and pair benches, 30 mismatch samples, the
       consistent input swap fault
     - 8 min 26 s
     - 15 min 23 s
     - SIGNOFF OPEN, through pending rows only
   * - b3b49a3
     - sr_arbiter_1 with its layout, Liberty, bench, second deck and
       fault, and the state arcs of the characteriser
     - 15 min 1 s
     - 27 min 31 s
     - SIGNOFF OPEN, through pending rows only
   * - 8c4fd5a
     - puf_tracker netlist, timing and SDF, and its 60 gate-level cases
       at both corners
     - 18 min 38 s
     - 33 min 47 s
     - SIGNOFF OPEN, through pending rows only
   * - c491ae6
     - puf_tracker placed and routed with its ring templates, the
       template check, routed timing and the 60 gate-level cases on the
       routed netlist
     - 21 min 50 s
     - 38 min 6 s
     - SIGNOFF OPEN, through pending rows only
   * - 2c9a116
     - the redrawn ring templates, the two rings of the routed block
       extracted and simulated at both corners (``make block-rings``),
       and their tests with a tap load in the cut
     - 27 min 28 s
     - 47 min 57 s
     - SIGNOFF OPEN, through pending rows only
   * - 0fdcfdb
     - the delay chain with a fast reset and the divide by 8, the
       chain's timing, clear margin and derated setup in block/sta.tcl,
       the follow cases (64 gate-level cases a netlist), and the tests of
       the chain and of three handshake faults
     - 25 min 46 s
     - 43 min 51 s
     - SIGNOFF OPEN, through pending rows only
   * - 01274a9
     - the kit arbiter beside sr_arbiter_1 in the arbiter bench, with
       sg13g2_inv_1 extracted, and the arbiter variants, whose
       ``make arbiter-variants`` is not part of CI
     - 24 min 3 s
     - 41 min 11 s
     - SIGNOFF OPEN, through pending rows only

In the run of b07d36f the characteriser took about 48 s of the wall time. Each
corner ran its two arcs as two ngspice processes at once, and the
corners ran one after the other. The sign-off checks that took longest
were abutment (37 s), arcs (36 s), drc (35 s) and logic (35 s).

The pin access check and its ten cases, added in 8708302, run OpenROAD
with one thread, one run after another. In a run of their two make
targets outside CI they took 36 s of wall time together.

In the run of 5df655f the spec check took 370 s of the wall time. Its
30 mismatch samples of the pair bench ran at the typical corner only,
and took 19 s each on average (16 s to 25 s, two at a time), 9 min 39 s
of CPU time in all. That sample time replaces the 24 s measured before
layout in the budget of the plan.

In the run of b3b49a3 the characteriser ran ten ngspice processes a
corner, two at a time. At the typical corner the arbiter's two arcs of
both edges took 87 s and 95 s and its four arcs of one edge 45 s to
52 s, against 23 s and 24 s for the ring stage's two arcs. The spec
check took 332 s of the wall time.

The 60 gate-level cases of the tracker block run two at a time. Outside
CI, on the same netlist and SDF, they took 54 s of wall time and 91 s
of CPU time. In the run of 8c4fd5a the spec check took 501 s of the
wall time, against 332 s in the run of b3b49a3 with the same benches.
Other work ran on the machine's other cores during both runs, so that
difference does not measure the change.

In the run of c491ae6 the flow of ``make block`` took 76 s of wall time
on two cores, and signoff's routed check, DRC and LVS of the routed
block, 103 s.

In the run of 2c9a116 the flow of ``make block`` took 256 s of wall time
on two cores, 219 s of it in detailed routing, which took six passes,
the last three on one or no violation. Where that violation lay was
not looked up. The eight
ngspice runs of ``make block-rings`` took 269 s of CPU time, two at a
time, and Magic's extraction of the whole block about 5 s. The test
with a tap load in the cut takes about 3 minutes of CPU time. The test
with a wire beside ring B's tap in the layout, added after this run,
took 2 min 42 s of CPU time outside CI. Other work ran on the machine
during this run, so its wall time is an upper bound.

In the run of 0fdcfdb the flow of ``make block`` took 85 s of wall time
on two cores, 49 s of it in detailed routing in four passes, against
256 s and six passes for the block of 2c9a116. The test of the three
handshake faults took about 5 s of wall time outside CI, as each case
runs a few dozen events. Other work ran on the machine's other cores
during this run.

In the run of 01274a9 each arbiter bench run searches two arbiters, the
library's and the kit's, and took 34 to 40 s at each corner on two
cores outside CI, against 13.5 s with one arbiter. The specification
check and the arbiter_no_filter fault each run it at both corners.
``make arbiter-variants`` ran its 32 sweeps in 5 min 48 s of wall time
and 22 min 39 s of CPU time on four cores outside CI.
