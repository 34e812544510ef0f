* Ring bench, sr_ring_stage_1 against sg13g2_nand2_1

* Supplies, one per ring for its energy
vours vdd_ours 0 {vdd}
vkit vdd_kit 0 {vdd}

* Enable of stage 0, low until the rings have settled
ven en 0 pwl(0 0 100p 0 120p {vdd})

* Ring of sr_ring_stage_1, stage 0 enabled, the others tied high
xours0  ours14 en       ours0  vdd_ours 0 sr_ring_stage_1
xours1  ours0  vdd_ours ours1  vdd_ours 0 sr_ring_stage_1
xours2  ours1  vdd_ours ours2  vdd_ours 0 sr_ring_stage_1
xours3  ours2  vdd_ours ours3  vdd_ours 0 sr_ring_stage_1
xours4  ours3  vdd_ours ours4  vdd_ours 0 sr_ring_stage_1
xours5  ours4  vdd_ours ours5  vdd_ours 0 sr_ring_stage_1
xours6  ours5  vdd_ours ours6  vdd_ours 0 sr_ring_stage_1
xours7  ours6  vdd_ours ours7  vdd_ours 0 sr_ring_stage_1
xours8  ours7  vdd_ours ours8  vdd_ours 0 sr_ring_stage_1
xours9  ours8  vdd_ours ours9  vdd_ours 0 sr_ring_stage_1
xours10 ours9  vdd_ours ours10 vdd_ours 0 sr_ring_stage_1
xours11 ours10 vdd_ours ours11 vdd_ours 0 sr_ring_stage_1
xours12 ours11 vdd_ours ours12 vdd_ours 0 sr_ring_stage_1
xours13 ours12 vdd_ours ours13 vdd_ours 0 sr_ring_stage_1
xours14 ours13 vdd_ours ours14 vdd_ours 0 sr_ring_stage_1

* Same ring of sg13g2_nand2_1, A the chain input next to Y, B the enable
xkit0  kit0  kit14 en      vdd_kit 0 sg13g2_nand2_1
xkit1  kit1  kit0  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit2  kit2  kit1  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit3  kit3  kit2  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit4  kit4  kit3  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit5  kit5  kit4  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit6  kit6  kit5  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit7  kit7  kit6  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit8  kit8  kit7  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit9  kit9  kit8  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit10 kit10 kit9  vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit11 kit11 kit10 vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit12 kit12 kit11 vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit13 kit13 kit12 vdd_kit vdd_kit 0 sg13g2_nand2_1
xkit14 kit14 kit13 vdd_kit vdd_kit 0 sg13g2_nand2_1

* Limit the step to 5 ps, and run past period 13 at the slow corner
.tran 5p 30n 0 5p

.control
set num_threads=1
run

* Periods 3 to 12 of each ring, counted at stage 14
let half = v(vdd_ours)[0] / 2
meas tran ours_start when v(ours14)=$&half rise=3
meas tran ours_end when v(ours14)=$&half rise=13
meas tran kit_start when v(kit14)=$&half rise=3
meas tran kit_end when v(kit14)=$&half rise=13

* Charge from each supply over those periods
meas tran ours_charge integ i(vours) from=$&ours_start to=$&ours_end
meas tran kit_charge integ i(vkit) from=$&kit_start to=$&kit_end

* Frequency and energy per period
let periods = 10
let ours_freq = periods / (ours_end - ours_start)
let kit_freq = periods / (kit_end - kit_start)
let ours_energy = -ours_charge * v(vdd_ours)[0] / periods
let kit_energy = -kit_charge * v(vdd_kit)[0] / periods
let freq_ghz = ours_freq / 1e9
let kit_freq_ghz = kit_freq / 1e9
let kit_ratio = ours_freq / kit_freq
let energy_fj = ours_energy * 1e15
let kit_energy_fj = kit_energy * 1e15
let kit_energy_ratio = ours_energy / kit_energy
print freq_ghz kit_freq_ghz kit_ratio energy_fj kit_energy_fj kit_energy_ratio
.endc
.end
