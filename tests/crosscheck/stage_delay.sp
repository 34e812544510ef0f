* Independent delay of sr_ring_stage_1, A falling to Y rising, typical corner
*
* One grid point of the Liberty table, written apart from the
* characteriser: a PULSE source, the trapezoidal method and a fixed
* 1 ps step limit. Slew 0.3294 ns (20% to 80%), load 0.0648 pF.

.lib cornerMOSlv.lib mos_tt
.include ../../../extracted/sr_ring_stage_1.spice
.temp 25

* Supplies and the side input
vdd vdd 0 1.2
ven en 0 1.2

* A falls once, its 0% to 100% time the slew over 0.6
va a 0 pulse(1.2 0 1n 0.549n 0.549n 10n 30n)

* Cell and load
xstage a en y vdd 0 sr_ring_stage_1
cload y 0 0.0648p

.tran 0.2p 6n 0 1p

* 50% of A falling to 50% of Y rising
.meas tran crosscheck_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1

.control
set num_threads=1
run
.endc
.end
