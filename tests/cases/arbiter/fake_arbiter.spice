* Fake sr_arbiter_1 for the bench's tests, balanced at skew fake_balance
*
* Each request reaches its latch through an ideal delay, a lossless line
* ended in its own impedance, A's longer than B's by fake_balance, so A
* wins when REQ_B lags REQ_A by more than fake_balance. The latch is two
* cross-coupled NAND gates of B-sources, each driving its output through
* RC; the filters raise a grant only once the other latch output stands
* 0.4 V above its own. fake_balance is a global parameter that the test
* sets; both delays stay positive for it within 400 ps of zero.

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

* Filters
BGA GA_DRIVE VSS V = v(VDD, VSS) / (1 + exp((0.4 - v(NB, VSS) + v(NA, VSS)) / 0.05))
RGA GA_DRIVE GNT_A 1k
CGA GNT_A VSS 5f
BGB GB_DRIVE VSS V = v(VDD, VSS) / (1 + exp((0.4 - v(NA, VSS) + v(NB, VSS)) / 0.05))
RGB GB_DRIVE GNT_B 1k
CGB GNT_B VSS 5f
.ends sr_arbiter_1
