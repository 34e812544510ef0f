* sr_arbiter_1 schematic
*
* Mutual exclusion element. Two cross-coupled NAND gates hold the
* decision on GRANT_A_B and GRANT_B_B, low on the side that holds it.
* A filter on each side raises that side's grant only once the other
* latch output stands a threshold above its own, so neither grant rises
* while the latch is undecided. Each NAND has a second request device
* in parallel, which speeds its resolution. Every device is the image's
* single size.

.subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS
* Latch A, the feedback input next to the output
XMN_FA GRANT_A_B GRANT_B_B MID_A VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA1 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA2 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FA GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RA GRANT_A_B REQ_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* Latch B
XMN_FB GRANT_B_B GRANT_A_B MID_B VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB1 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB2 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FB GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RB GRANT_B_B REQ_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* Filter A, its PMOS fed from the other latch output
XMN_GA GNT_A GRANT_A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GA GNT_A GRANT_A_B GRANT_B_B VDD sg13_lv_pmos w=0.74u l=0.13u
* Filter B
XMN_GB GNT_B GRANT_B_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GB GNT_B GRANT_B_B GRANT_A_B VDD sg13_lv_pmos w=0.74u l=0.13u
.ends sr_arbiter_1
