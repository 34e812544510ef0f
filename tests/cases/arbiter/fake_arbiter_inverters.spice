* Fake sr_arbiter_1 without its filters, balanced at skew fake_balance
*
* As fake_arbiter.spice, delays and latch alike, but each grant is a
* plain inverter of its latch output, so that both grants stand near
* vdd/2 while the latch is undecided: the fault that the project plants
* in sr_arbiter_1. fake_balance is a global parameter that the test sets.

.subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS
* Delays about 200 ps, A's longer than B's by fake_balance
TA REQ_A VSS REQ_A_LATE VSS Z0=50 TD={200p + fake_balance / 2}
RA REQ_A_LATE VSS 50
TB REQ_B VSS REQ_B_LATE VSS Z0=50 TD={200p - fake_balance / 2}
RB REQ_B_LATE VSS 50

* Latch, outputs low on the side that holds the grant
BNA NA_DRIVE VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(REQ_A_LATE, VSS)) / 0.1)) / (1 + exp((v(VDD, VSS) / 2 - v(NB, VSS)) / 0.1)))
RNA NA_DRIVE NA 1k
CNA NA VSS 20f
BNB NB_DRIVE VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(REQ_B_LATE, VSS)) / 0.1)) / (1 + exp((v(VDD, VSS) / 2 - v(NA, VSS)) / 0.1)))
RNB NB_DRIVE NB 1k
CNB NB VSS 20f

* Inverters in place of the filters
BGA GA_DRIVE VSS V = v(VDD, VSS) / (1 + exp((v(NA, VSS) - v(VDD, VSS) / 2) / 0.05))
RGA GA_DRIVE GNT_A 1k
CGA GNT_A VSS 5f
BGB GB_DRIVE VSS V = v(VDD, VSS) / (1 + exp((v(NB, VSS) - v(VDD, VSS) / 2) / 0.05))
RGB GB_DRIVE GNT_B 1k
CGB GNT_B VSS 5f
.ends sr_arbiter_1
