* Pair bench, two rings of sr_ring_stage_1 under mismatch

* Supply and one enable for both rings
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100p 0 120p {vdd})

* Ring A, stage 0 enabled, the others tied high
xa0  a14 en  a0  vdd 0 sr_ring_stage_1
xa1  a0  vdd a1  vdd 0 sr_ring_stage_1
xa2  a1  vdd a2  vdd 0 sr_ring_stage_1
xa3  a2  vdd a3  vdd 0 sr_ring_stage_1
xa4  a3  vdd a4  vdd 0 sr_ring_stage_1
xa5  a4  vdd a5  vdd 0 sr_ring_stage_1
xa6  a5  vdd a6  vdd 0 sr_ring_stage_1
xa7  a6  vdd a7  vdd 0 sr_ring_stage_1
xa8  a7  vdd a8  vdd 0 sr_ring_stage_1
xa9  a8  vdd a9  vdd 0 sr_ring_stage_1
xa10 a9  vdd a10 vdd 0 sr_ring_stage_1
xa11 a10 vdd a11 vdd 0 sr_ring_stage_1
xa12 a11 vdd a12 vdd 0 sr_ring_stage_1
xa13 a12 vdd a13 vdd 0 sr_ring_stage_1
xa14 a13 vdd a14 vdd 0 sr_ring_stage_1

* Ring B, stage 0 enabled, the others tied high
xb0  b14 en  b0  vdd 0 sr_ring_stage_1
xb1  b0  vdd b1  vdd 0 sr_ring_stage_1
xb2  b1  vdd b2  vdd 0 sr_ring_stage_1
xb3  b2  vdd b3  vdd 0 sr_ring_stage_1
xb4  b3  vdd b4  vdd 0 sr_ring_stage_1
xb5  b4  vdd b5  vdd 0 sr_ring_stage_1
xb6  b5  vdd b6  vdd 0 sr_ring_stage_1
xb7  b6  vdd b7  vdd 0 sr_ring_stage_1
xb8  b7  vdd b8  vdd 0 sr_ring_stage_1
xb9  b8  vdd b9  vdd 0 sr_ring_stage_1
xb10 b9  vdd b10 vdd 0 sr_ring_stage_1
xb11 b10 vdd b11 vdd 0 sr_ring_stage_1
xb12 b11 vdd b12 vdd 0 sr_ring_stage_1
xb13 b12 vdd b13 vdd 0 sr_ring_stage_1
xb14 b13 vdd b14 vdd 0 sr_ring_stage_1
* Limit the step to 5 ps, common to both rings, and stop 13% past
* period 13 of a typical ring
.tran 5p 16n 0 5p

.control
set num_threads=1
run

* Periods 3 to 12 of each ring, counted at stage 14
let half = v(vdd)[0] / 2
meas tran a_start when v(a14)=$&half rise=3
meas tran a_end when v(a14)=$&half rise=13
meas tran b_start when v(b14)=$&half rise=3
meas tran b_end when v(b14)=$&half rise=13

* Difference over the mean, in percent, and the faster ring
* Write "gt", since ">" redirects in the control language
let a_freq = 10 / (a_end - a_start)
let b_freq = 10 / (b_end - b_start)
let mismatch_pct = 200 * (a_freq - b_freq) / (a_freq + b_freq)
let a_faster = a_freq gt b_freq
print mismatch_pct a_faster
.endc
.end
