# Supplies and dont_touch of puf_tracker

# Supplies first
# The flow's later global_connect skips the supply pins of a dont_touch
# instance, so connect every instance before any is made dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Rings, handshake gates and delay chain from block/synth.tcl
source $::env(DONT_TOUCH_LIST)
puts "connect: [llength [get_cells -hier *]] instances, dont_touch from $::env(DONT_TOUCH_LIST)"

# Run reset as synthesis drew it
# repair_design stops with RSZ-3006 when it would buffer a net whose loads
# are dont_touch registers, so the net is left as it is.
set_dont_touch [get_nets run_n]

# Direction as synthesis drew it
# repair_design put two sg13g2_buf_1 after direction_buffer, which took
# 0.15 ns of the direction's 0.19 ns setup margin at typ.
set_dont_touch [get_nets direction]
