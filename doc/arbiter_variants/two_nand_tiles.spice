* Arbiter variant: two NAND tiles on each side

* Each side is two NAND gates of one tile each in parallel, a third
* request NMOS on the first stack, and a filter tile that also holds
* the other side's third feedback PMOS. Six tiles.

.subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS
XMN_FA1 GRANT_A_B GRANT_B_B MID_A1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA1 MID_A1 REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FA1 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RA1 GRANT_A_B REQ_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_FA2 GRANT_A_B GRANT_B_B MID_A2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA2 MID_A2 REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FA2 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RA2 GRANT_A_B REQ_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_EA MID_A1 REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_GA GNT_A GRANT_A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GA GNT_A GRANT_A_B GRANT_B_B VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_FA3 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_FB1 GRANT_B_B GRANT_A_B MID_B1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB1 MID_B1 REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FB1 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RB1 GRANT_B_B REQ_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_FB2 GRANT_B_B GRANT_A_B MID_B2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB2 MID_B2 REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FB2 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RB2 GRANT_B_B REQ_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_EB MID_B1 REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_GB GNT_B GRANT_B_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GB GNT_B GRANT_B_B GRANT_A_B VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_FB3 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends sr_arbiter_1
