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

In that run the characteriser took about 48 s of the wall time. Each
corner ran its two arcs as two ngspice processes at once, and the
corners ran one after the other. The sign-off checks that took longest
were abutment (37 s), arcs (36 s), drc (35 s) and logic (35 s).
