* Stage bench, A and EN of sr_ring_stage_1 at a fanout of one

* Supply and input edges, one fall and one rise
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 100p 0 130p {vdd} 1100p {vdd} 1130p 0)

* Chain input, driven and loaded by stages as in a ring
xdrive_a in    vdd  a_in  vdd 0 sr_ring_stage_1
xchain   a_in  vdd  y_a   vdd 0 sr_ring_stage_1
xload_a  y_a   vdd  out_a vdd 0 sr_ring_stage_1
xnext_a  out_a vdd  end_a vdd 0 sr_ring_stage_1

* Enable input, the same but for the pin under test
xdrive_e in    vdd   en_in vdd 0 sr_ring_stage_1
xenable  vdd   en_in y_e   vdd 0 sr_ring_stage_1
xload_e  y_e   vdd   out_e vdd 0 sr_ring_stage_1
xnext_e  out_e vdd   end_e vdd 0 sr_ring_stage_1

* The same two chains of sg13g2_nand2_1, A next to Y and B next to VSS
xkit_drive_a kit_a_in  in       vdd vdd 0 sg13g2_nand2_1
xkit_chain   kit_y_a   kit_a_in vdd vdd 0 sg13g2_nand2_1
xkit_load_a  kit_out_a kit_y_a  vdd vdd 0 sg13g2_nand2_1
xkit_next_a  kit_end_a kit_out_a vdd vdd 0 sg13g2_nand2_1
xkit_drive_b kit_b_in  in       vdd vdd 0 sg13g2_nand2_1
xkit_side    kit_y_b   vdd      kit_b_in vdd 0 sg13g2_nand2_1
xkit_load_b  kit_out_b kit_y_b  vdd vdd 0 sg13g2_nand2_1
xkit_next_b  kit_end_b kit_out_b vdd vdd 0 sg13g2_nand2_1

* Limit the step to 1 ps for delays of a few tens of ps
.tran 1p 2n 0 1p

.control
set num_threads=1
run

* Delays at half the supply, Y rising then falling
let half = v(vdd)[0] / 2
meas tran a_rise trig v(a_in) val=$&half fall=1 targ v(y_a) val=$&half rise=1
meas tran a_fall trig v(a_in) val=$&half rise=1 targ v(y_a) val=$&half fall=1
meas tran en_rise trig v(en_in) val=$&half fall=1 targ v(y_e) val=$&half rise=1
meas tran en_fall trig v(en_in) val=$&half rise=1 targ v(y_e) val=$&half fall=1
meas tran kit_a_rise trig v(kit_a_in) val=$&half fall=1 targ v(kit_y_a) val=$&half rise=1
meas tran kit_a_fall trig v(kit_a_in) val=$&half rise=1 targ v(kit_y_a) val=$&half fall=1
meas tran kit_b_rise trig v(kit_b_in) val=$&half fall=1 targ v(kit_y_b) val=$&half rise=1
meas tran kit_b_fall trig v(kit_b_in) val=$&half rise=1 targ v(kit_y_b) val=$&half fall=1

* Means of rise and fall, in ps
let a_delay_ps = (a_rise + a_fall) / 2 * 1e12
let en_delay_ps = (en_rise + en_fall) / 2 * 1e12
let enable_ratio = en_delay_ps / a_delay_ps
let kit_a_delay_ps = (kit_a_rise + kit_a_fall) / 2 * 1e12
let kit_b_delay_ps = (kit_b_rise + kit_b_fall) / 2 * 1e12
print a_delay_ps en_delay_ps enable_ratio kit_a_delay_ps kit_b_delay_ps
.endc
.end
