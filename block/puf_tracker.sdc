# Flow constraints of puf_tracker

# The block has no clock. Its counter steps on pulses made from the
# arbiter's grants, and block/sta.tcl times that loop with its own cuts.
# Hold the ports to the kit's drive and a small load.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
