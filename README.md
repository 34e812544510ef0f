# sown-ring

sown-ring is a standard-cell library for IHP SG13G2 in which every
transistor is the same drawn device (sg13_lv_nmos and sg13_lv_pmos, W =
0.74 um, L = 0.13 um, from Magic's device generators). Each cell is a
slice of one fixed transistor image, personalised by contacts and metal
only. The library serves a ring-oscillator PUF: enable-gated ring
stages, a cross-coupled arbiter, a reset flip-flop and a tamper latch,
routed in the tracking-counter block puf_tracker.

## Build and test

On a fresh machine with the tools below, from the repository's root:

    make
    make test

`make` builds everything from source into build/. `make test` builds,
places and routes the tracker block and checks its ring templates
(`make block`), extracts the block's two rings and simulates them at
both corners, failing when they differ by more than 0.1%
(`make block-rings`), runs the block's gate-level cases on the
synthesised and the routed netlist (`make block-sim`) and the project's
own tests, and then runs the sign-off command on the whole library,
`signoff run signoff/sown_ring.toml`. CI runs
`.ci/run`, which installs the packages that the build uses and then
calls `make test`.

## Tools

| tool | use |
|---|---|
| Magic | the image and the cells from layout/, LEF, the extraction of the routed block's rings |
| KLayout (Python module) | pSD finish of each GDS, the image check |
| ngspice | characterisation, benches and the routed block's rings |
| Tcl 8.6 | the characteriser and the Verilog generator |
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty, arcs, specification rows and planted faults |
| OpenSTA, Yosys, Icarus Verilog | read the Liberty and Verilog views; synthesis, timing, SDF and the gate-level test of the tracker block |
| OpenROAD, OpenROAD-flow-scripts | the tracker block's placement and routing, its template check and the pin access test, with the ihp-sg13g2 platform under `$FLOW_HOME` |

The process kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the pending
list in signoff/pending, which CI prints. The specification limits in
signoff/sown_ring.limits.toml are locked and are never edited here.

## Layout of the repository

| path | contents |
|---|---|
| layout/ | image.tcl (the image), cells/CELL.tcl (personalisations), build.tcl, finish_gds.py, and the checks check_image.py, check_pin_access.tcl, check_lef_pins.tcl |
| cells/ | CELL.spice schematics, CELL.v models |
| char/ | the characteriser and its deck templates |
| block/ | the tracker block: rtl/puf_tracker.v, synth.tcl (Yosys), sta.tcl (OpenSTA and SDF), the flow's config.mk with its Tcl (connect.tcl, make_tracks.tcl, the ring templates template*.tcl), the template check template_dump.tcl and template_check.tcl, the extracted rings ring_extract.tcl (Magic), ring_cut.tcl, ring_sim.tcl and ring_deck.sp, and bench/ with its gate-level test |
| benches/ | specification benches that signoff runs (ring, stage, pair, arbiter), the ring's Liberty check and the arbiter's second deck |
| lef/, lib/ | committed LEF and Liberty views, held equal to the rebuilt ones |
| signoff/ | sown_ring.toml, the locked limits, the pending list |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | image.rst, cells.rst (the datasheet), tracker.rst, design_review.rst, ci_time.rst, the figure tools histogram.tcl, arbiter_sweep.tcl, template_boxes.tcl, block_pictures.py and routed_figures.tcl, and the arbiter's circuit variants in arbiter_variants/ |

After a change to a layout or to the characteriser, `make views` copies
the rebuilt LEF, Liberty and Verilog over the committed ones.

After a signoff run, `make doc` draws the datasheet's mismatch histogram,
the arbiter's decision against request skew and the pictures and
figures of the routed tracker block into build/doc.

To compare circuit variants of sr_arbiter_1 before you draw one, run
`make arbiter-variants`. It sweeps each schematic of
doc/arbiter_variants and the drawn one at both corners, with and
without the kit model's pre-layout estimate, and prints each time
constant and resolution. It is not part of `make test`.
