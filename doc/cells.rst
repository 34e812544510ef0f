Cells
=====

This datasheet gives the figures that make each sown-ring cell worth
using, side by side with the kit's nearest cell. Every figure of a bench
comes from the extracted netlists (signoff extract, with RC) and names
the run that made it.

sr_ring_stage_1
---------------

The ring stage is a two-input NAND, Y = !(A & EN), on one tile of the
fixed image. You build a ring oscillator by chaining Y to A of the next
stage and holding EN high on every stage but one. The enable of that
one stage starts and stops the ring.

A drives the NMOS next to Y and EN the NMOS next to VSS, so the chain
input sees the faster arc and the static enable the slower one. If you
swap the two inputs, the ring runs slower and the stage fails the
specification row stage_chain_faster.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - use
   * - A
     - input
     - chain input, from the stage before
   * - EN
     - input
     - enable, high to run
   * - Y
     - output
     - to A of the next stage
   * - VDD, VSS
     - supply
     - Metal1 rails

Against sg13g2_nand2_1
~~~~~~~~~~~~~~~~~~~~~~

Both cells take the same area. The kit's PMOS is 1.12 um wide against
the image's 0.74 um, so the kit cell drives a rising edge harder but
loads the stage before it more.

.. list-table:: sr_ring_stage_1 and sg13g2_nand2_1
   :header-rows: 1

   * - figure
     - sr_ring_stage_1, typ
     - sg13g2_nand2_1, typ
     - sr_ring_stage_1, slow
     - sg13g2_nand2_1, slow
     - source
   * - area (um2)
     - 7.26
     - 7.26
     - 7.26
     - 7.26
     - Liberty
   * - chain input to Y at a fanout of one (ps)
     - 34.6
     - 36.1
     - 55.7
     - 58.4
     - stage bench
   * - enable to Y at a fanout of one (ps)
     - 38.5
     - 38.5
     - 61.9
     - 62.4
     - stage bench
   * - input capacitance, chain input (fF)
     - 2.66
     - 2.89
     - 2.56
     - 2.72
     - Liberty
   * - input capacitance, enable (fF)
     - 2.54
     - 2.98
     - 2.44
     - 2.79
     - Liberty
   * - 15-stage ring frequency (GHz)
     - 0.933
     - 0.893
     - 0.580
     - 0.552
     - ring bench
   * - energy per ring period (fJ)
     - 110.1
     - 139.3
     - 88.3
     - 111.7
     - ring bench
   * - leakage, mean of the input states (pW)
     - 59.1
     - 81.2
     - 229.9
     - 316.2
     - Liberty

For sg13g2_nand2_1, A is the chain input and B the enable. The corners
are typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C).

The bench figures come from the signoff run in CI at commit 5df655f
(spec/ring, spec/stage). The Liberty figures of sr_ring_stage_1 come
from the committed Liberty of that commit, which the project's
characteriser wrote from the same extracted netlist. Those of
sg13g2_nand2_1 come from the kit's own Liberty at each corner, which
the kit characterised by its own method, so compare them with that in
mind.

.. list-table:: Specification rows of that run
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
   * - ring_frequency_typ, ring_frequency_slow (GHz)
     - at least 0.65 at typ, 0.40 at slow
     - 0.933
     - 0.580
   * - ring_against_kit
     - at least 0.95
     - 1.045
     - 1.051
   * - ring_against_kit_stretch
     - at least 1.05, gates nothing
     - 1.045, missed
     - 1.051
   * - ring_energy_against_kit
     - at most 1.25
     - 0.791
     - 0.790
   * - stage_chain_faster
     - at least 1.05
     - 1.110
     - 1.110

Ring frequency from Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After each run of the ring bench, benches/ring_liberty.tcl predicts the
ring's frequency from the Liberty tables of A to Y. It loads each stage
with the capacitance of pin A, finds the slews at which the ring repeats
itself, and takes 1 / (15 x (rise delay + fall delay)). The run fails
when the prediction and the bench differ by more than 15%.

.. list-table:: Prediction against the bench, same run
   :header-rows: 1

   * - corner
     - load (fF)
     - slews, rise and fall (ps)
     - delays, rise and fall (ps)
     - prediction (GHz)
     - bench (GHz)
     - difference
   * - typ
     - 2.66
     - 29.9, 27.8
     - 35.2, 34.7
     - 0.954
     - 0.933
     - +2.3%
   * - slow
     - 2.56
     - 46.6, 45.7
     - 57.3, 57.2
     - 0.582
     - 0.580
     - +0.4%

Two rings under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The pair bench runs two 15-stage rings of sr_ring_stage_1, started by
one enable, under the kit's mismatch models. Each of the 30 samples has
its own fixed seed and runs at the typical corner only. The figure is
the frequency difference of ring A over ring B, over their mean, in
percent.

.. list-table:: Mismatch, same run
   :header-rows: 1

   * - figure
     - value
     - limit
   * - sigma of the frequency difference (pair_spread)
     - 0.732%
     - at least 0.30%
   * - share of samples with ring A faster (pair_balance)
     - 0.567, 17 of 30
     - 0.2 to 0.8

To draw the histogram of the samples, run ``make doc`` after a signoff
run. It reads spec/values.csv and each sample's run log from the
signoff folder, checks that the samples give the statistics that
signoff reported, and writes build/doc/pair_histogram.svg.

sr_arbiter_1
------------

The arbiter is a mutual-exclusion element on four tiles. It grants the
request that rises first and holds the grant until that request falls.
Two cross-coupled NAND gates make the decision on their outputs
GRANT_A_B and GRANT_B_B, and a filter on each side raises a grant only
once the other latch output stands a threshold above its own. While the
latch is undecided both grants stay low. Each NAND has a second request
NMOS in parallel, which shortens its resolution. Side B is the mirror
image of side A, but for the one place where the latch outputs cross.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - use
   * - REQ_A, REQ_B
     - input
     - requests, high to ask
   * - GNT_A, GNT_B
     - output
     - grants, never high together
   * - VDD, VSS
     - supply
     - Metal1 rails

.. list-table:: Function
   :header-rows: 1

   * - REQ_A
     - REQ_B
     - GNT_A, GNT_B
   * - 0
     - 0
     - 0, 0
   * - 1
     - 0
     - 1, 0
   * - 0
     - 1
     - 0, 1
   * - 1
     - 1
     - unchanged: the request that rose first keeps its grant

When both requests rise together, the latch resolves to either side
after a time that grows as the logarithm of the inverse skew. Liberty
states the function as a statetable, and the Verilog model gives X on
both grants when both requests rise in the same instant from idle.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - typ
     - slow
     - limit
     - source
   * - area (um2)
     - 29.03
     - 29.03
     - at most 29.04
     - Liberty, signoff goals
   * - offset, the balance skew (ps)
     - -0.032
     - -0.041
     - -5 to 5
     - arbiter bench
   * - resolution at 1 ps past the balance (ps)
     - 280
     - 518, missed
     - at most 400
     - arbiter bench
   * - highest level of the lower grant at the balance (mV)
     - 5.0
     - 6.5
     - at most 100
     - arbiter bench
   * - resolution time constant tau (ps)
     - 53.6
     - 99.6
     -
     - arbiter sweep
   * - REQ_A to GNT_A rising, REQ_B low, at 1 fF and 23.4 fF (ps)
     - 118, 266
     - 179, 411
     -
     - Liberty
   * - REQ_B falling to GNT_A rising, A waiting, at 1 fF and 23.4 fF (ps)
     - 215, 363
     - 319, 552
     -
     - Liberty
   * - input capacitance of each request (fF)
     - 4.27
     - 4.12
     -
     - Liberty
   * - leakage, mean of the input states (pW)
     - 242
     - 1029
     -
     - Liberty

The Liberty delays are at an input slew of 0.0966 ns. The bench loads
each grant with 5 fF, about two inputs of sg13g2_nand2_1, and drives
both requests with 30 ps ramps. The resolution time runs from the later
request's half-supply crossing to the winning grant's.

The slow corner misses the resolution limit by 118 ps. Its devices
alone resolve in 360 ps, and the cell's wiring adds the rest (see
Variants below). signoff/pending keeps the row open with the figure
(design review A1 and K1).

The nearest kit arbiter has no filter, so its grants rise together
while it is undecided; see Against the kit arbiter below.

The bench figures come from the signoff run in CI at commit b3b49a3
(spec/arbiter), and the Liberty figures from the committed Liberty of
that commit. The time constant comes from ``make doc`` on the extracted
netlist of that commit, at each corner.

To see the decision against skew, run ``make doc``. It bisects the
balance skew, simulates the extracted cell at skews from 0.001 ps to
30 ps on each side of it, fits the time constant, and draws
build/doc/arbiter_sweep_typ.svg and build/doc/arbiter_sweep_slow.svg.

Against the kit arbiter
~~~~~~~~~~~~~~~~~~~~~~~

The kit has no arbiter. The nearest one of its cells is two
cross-coupled sg13g2_nand2_1, each with its request on B and the other
latch output on A, the input next to Y, and an sg13g2_inv_1 from each
latch output to its grant. It has no filter, so while its latch is
undecided both grants rise part way: at the balance the lower grant
reaches 213 mV at typ and 210 mV at slow, over twice the limit of
100 mV. Its latch nodes carry only the inverters' gates, so it resolves
faster than sr_arbiter_1, within the 400 ps limit at both corners, and
it takes less area.

.. list-table:: sr_arbiter_1 and the kit arbiter
   :header-rows: 1

   * - figure
     - sr_arbiter_1, typ
     - kit arbiter, typ
     - sr_arbiter_1, slow
     - kit arbiter, slow
     - limit
     - source
   * - area (um2)
     - 29.03
     - 25.40
     - 29.03
     - 25.40
     - at most 29.04
     - Liberty
   * - offset, the balance skew (ps)
     - -0.032
     - 0.0015
     - -0.041
     - 0.0015
     - -5 to 5
     - arbiter bench
   * - resolution at 1 ps past the balance (ps)
     - 280
     - 182
     - 518, missed
     - 347
     - at most 400
     - arbiter bench
   * - highest level of the lower grant at the balance (mV)
     - 5.0
     - 213
     - 6.5
     - 210
     - at most 100
     - arbiter bench

The arbiter bench runs the kit arbiter on its own pair of requests, the
same ramps as those of sr_arbiter_1, with 5 fF on each grant and its
own bisection of the balance skew, and measures it as it measures
sr_arbiter_1. Each arbiter's requests stay low while the other is
searched. The bench prints the kit's figures as kit_offset_ps,
kit_resolve_ps and kit_overlap_mv, which no specification row judges,
and the limits apply to sr_arbiter_1 alone. Its two sides are alike, so
it balances at zero within the final bisection interval of 3 fs. The
kit arbiter's area is that of two sg13g2_nand2_1 (7.26 um2 each) and
two sg13g2_inv_1 (5.44 um2 each) in the kit's Liberty, which its LEF
sizes give too, with no wiring between them.

The kit arbiter's figures come from the signoff run in CI at commit
01274a9 (spec/arbiter), on the extracted netlists of sg13g2_nand2_1 and
sg13g2_inv_1 (signoff extract, with RC). The sr_arbiter_1 columns
repeat the figures above, from the CI run at commit b3b49a3, which the
run at 01274a9 gave again to the digits shown.

Variants
~~~~~~~~

You compare variants of the circuit on their schematics before you draw
one. doc/arbiter_variants holds seven beside the drawn schematic, and
``make arbiter-variants`` runs the arbiter sweep (doc/arbiter_sweep.tcl)
on each of them at both corners, in two views.

.. list-table:: Views of a variant
   :header-rows: 1

   * - view
     - netlist
   * - schematic
     - as the kit's model reads a schematic, with its own estimate of
       each device's overlap and fringe capacitance (pre_layout 1)
   * - devices
     - pre_layout set to 0, as in the netlist that ``signoff extract``
       writes, and no wiring

It prints each run's fitted time constant and its resolution 1 ps past
the balance, and writes the sweeps' tables and pictures under
build/doc/variants. The tiles count four devices to a tile.

.. list-table:: Variants at 5 fF on each grant
   :header-rows: 1

   * - variant
     - tiles
     - tau, schematic, typ and slow (ps)
     - resolution, schematic, slow (ps)
     - tau, devices, slow (ps)
     - resolution, devices, typ and slow (ps)
   * - drawn, the cell as drawn
     - 4
     - 48.1, 87.9
     - 463
     - 67.6
     - 199, 360
   * - single, one device at each position
     - 3
     - 50.6, 91.7
     - 526
     - 70.5
     - 223, 407
   * - feedback_pmos, a second feedback PMOS
     - 4
     - 43.0, 78.6
     - 442
     - 59.7
     - 185, 338
   * - buffered, two inverters after each filter
     - 6
     - 48.1, 87.8
     - 550
     - 67.5
     - 234, 416
   * - two_stacks, two NAND stacks on each side
     - 5
     - 39.9, 72.0
     - 412
     - 55.3
     - 176, 318
   * - two_nand_tiles, two NAND tiles on each side
     - 6
     - 38.2, 69.7
     - 389
     - 53.3
     - 165, 299
   * - four_feedback, two stacks and four feedback PMOS
     - 6
     - 36.4, 66.3
     - 385
     - 50.2
     - 161, 293
   * - low_threshold, ratioed inverters for filters
     - 5
     - 46.1, 83.6
     - 389
     - 62.3
     - 157, 291

The figures come from ``make arbiter-variants`` at commit 01274a9. None
of the variants is drawn, and sr_arbiter_1 is still the four-tile cell
of the figures above.

The table shows four things.

* A buffer does not help. The buffered variant has the drawn latch's
  time constant to 0.1 ps and resolves 87 ps later at slow. The grant's
  load does not slow the latch. A filter raises its grant only once the
  losing latch output stands a threshold above the winning one, and
  that output rises through its feedback PMOS, so a buffer only adds
  its own delay, which the handshake loop pays twice.
* The wiring costs more than any variant wins. The drawn cell's
  devices resolve in 360 ps at slow and the extracted cell in 518 ps,
  so its wiring adds 158 ps, 44% of its devices' figure. In the
  netlist that ``signoff extract`` wrote at commit 9c3ad13, each latch
  output carries 2.6 fF of wiring, 0.8 fF of it to the other latch
  output, which counts twice because the two outputs move apart. With
  every wiring capacitor of that netlist set to zero, in a run outside
  the repository, the cell resolved in 352 ps.
* The schematic view misleads. It puts the drawn cell 55 ps under its
  extracted figure, and the kit arbiter of two sg13g2_nand2_1 and two
  sg13g2_inv_1 32 ps over its extracted 347 ps: a schematic with the
  device sizes of the kit's CDL gave 379 ps at slow in a run of the
  bench deck outside the repository.
  The kit's cells share their diffusions and wire little. Compare
  variants in the devices view.
* A larger latch helps while the filters are a large part of each
  output's load. In an AC probe of the schematic view at the balance
  point at slow, outside the repository, each latch output of the
  drawn schematic carried 8.7 fF, 3.1 fF of it the two filters',
  against a net transconductance of 95 uS. Two cross-coupled inverters
  of image devices alone gave 5.1 fF against 103 uS, a time constant of
  49 ps in that view.

The low_threshold variant's outputs are ratioed. In a run of the bench
deck on its schematic outside the repository its lower grant reached
36 mV at the balance, where the filtered variants' lower grants stayed
under 10 mV in the same runs, and that level depends on how its
inverters' threshold tracks the latch's balance point over corners and
mismatch.

How the figures are made
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Benches
   :header-rows: 1

   * - bench
     - circuit
     - figures
   * - benches/ring.sp
     - a 15-stage ring of each cell, stage 0 on an enable that rises
       at 0.1 ns, the other enables high; one supply for each ring
     - frequency and supply energy over periods 3 to 13 at stage 14,
       and their ratios, ours over the kit's
   * - benches/stage.sp
     - the input driven by a stage of the same cell, Y loaded by one
       stage, which is itself loaded by one
     - mean of the rise and fall delays at half the supply, from A and
       from EN (B for the kit cell)
   * - benches/pair.sp
     - two rings of sr_ring_stage_1 on one enable
     - frequency difference over periods 3 to 13, and which ring is
       faster
   * - benches/arbiter.sp
     - one sr_arbiter_1, requests as 30 ps ramps with REQ_B later by
       the skew, 5 fF on each grant; beside it the kit arbiter, two
       sg13g2_nand2_1 and two sg13g2_inv_1, on its own requests of the
       same shape, each pair low while the other arbiter is searched
     - for each arbiter, balance skew by 16 bisection steps between
       -100 ps and 100 ps, then the resolution 1 ps past it and the
       lower grant's peak at it; the kit's as kit_offset_ps,
       kit_resolve_ps and kit_overlap_mv

The ring and pair benches limit the time step to 5 ps. In runs of the
ring deck at typ outside signoff, a 1 ps limit raised the frequency by
0.1%, and a 20 ps limit, which leaves the step to ngspice's error
control, lowered it by 1.7%. The stage and arbiter benches limit the
step to 1 ps.

After each run of the arbiter bench, benches/arbiter_check.tcl
simulates the resolution of sr_arbiter_1 once more in a deck of its
own, with PULSE requests, Gear integration and a 0.5 ps step, at the
bench's balance plus 1 ps. The run fails when the two resolution times
differ by more than 10%. The script reads offset_ps and resolve_ps, not
the kit's figures, and does not simulate the kit arbiter.
