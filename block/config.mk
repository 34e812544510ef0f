# puf_tracker in OpenROAD-flow-scripts
#
# Run from the project root as `make block`, which sets PROJECT to it.

export DESIGN_NAME = puf_tracker
export DESIGN_NICKNAME = puf_tracker
export PLATFORM = ihp-sg13g2

# Netlist of block/synth.tcl
# The flow's own synthesis is skipped, so the gate-level cases and the
# routed block start from the same netlist.
export SYNTH_NETLIST_FILES = $(PROJECT)/build/block/puf_tracker.v
export VERILOG_FILES = $(PROJECT)/block/rtl/puf_tracker.v
export SDC_FILE = $(PROJECT)/block/puf_tracker.sdc

# Library views
# The committed Liberty, the committed LEF and the GDS that make cells builds
export ADDITIONAL_LEFS = $(PROJECT)/lef/sr_ring_stage_1.lef $(PROJECT)/lef/sr_arbiter_1.lef
export ADDITIONAL_TYP_LIBS = $(PROJECT)/lib/sown_ring_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/sown_ring_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(PROJECT)/build/gds/sr_ring_stage_1.gds $(PROJECT)/build/gds/sr_arbiter_1.gds

# Floorplan
# Core edges on the site and row grid, 20 um inside the die for the
# platform's power ring. 30 rows hold both rings 20 rows apart.
export DIE_AREA = 0 0 161.28 158.76
export CORE_AREA = 20.16 22.68 141.12 136.08
export MAKE_TRACKS = $(PROJECT)/block/make_tracks.tcl

# Supplies, dont_touch, then the ring templates after the power grid
export PRE_FLOORPLAN_TCL = $(PROJECT)/block/connect.tcl
export POST_PDN_TCL = $(PROJECT)/block/template_place.tcl
export PRE_FINAL_REPORT_TCL = $(PROJECT)/block/template_wire.tcl
export DONT_TOUCH_LIST = $(PROJECT)/build/block/puf_tracker_dont_touch.tcl

# Keep every tie cell where synthesis put it
export SKIP_REPAIR_TIE_FANOUT = 1

# Placement
export PLACE_DENSITY = 0.40
export GPL_TIMING_DRIVEN = 0

# Fill cells only
# Decap cells break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
