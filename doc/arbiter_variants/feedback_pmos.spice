* Arbiter variant: a second feedback PMOS

* The drawn cell with a second feedback PMOS on each latch output, in
* place of the dummy PMOS. Four tiles.

.subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS
XMN_FA1 GRANT_A_B GRANT_B_B MID_A VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA1 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_EA1 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FA1 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_FA2 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RA GRANT_A_B REQ_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_GA GNT_A GRANT_A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GA GNT_A GRANT_A_B GRANT_B_B VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_FB1 GRANT_B_B GRANT_A_B MID_B VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB1 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_EB1 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FB1 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_FB2 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RB GRANT_B_B REQ_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_GB GNT_B GRANT_B_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GB GNT_B GRANT_B_B GRANT_A_B VDD sg13_lv_pmos w=0.74u l=0.13u
.ends sr_arbiter_1
