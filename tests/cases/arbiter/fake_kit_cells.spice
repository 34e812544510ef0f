* Fake kit cells for the bench's kit arbiter
*
* Behavioural sg13g2_nand2_1 and sg13g2_inv_1 with the kit's port
* order, each a B-source driving its output through RC, as the fake
* arbiters' gates. Both inputs of the NAND gate weigh alike, so the kit
* arbiter built of them balances at a skew of zero.

.subckt sg13g2_nand2_1 Y A B VDD VSS
BY Y_DRIVE VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.1)) / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.1)))
RY Y_DRIVE Y 1k
CY Y VSS 20f
.ends sg13g2_nand2_1

.subckt sg13g2_inv_1 Y A VDD VSS
BY Y_DRIVE VSS V = v(VDD, VSS) / (1 + exp((v(A, VSS) - v(VDD, VSS) / 2) / 0.05))
RY Y_DRIVE Y 1k
CY Y VSS 5f
.ends sg13g2_inv_1
