* Arbiter variant: low-threshold inverters in place of the filters

* The feedback_pmos latch with an inverter of two NMOS and one PMOS
* from each latch output to its grant. Its threshold lies below the
* latch's balance point, so the grants stay low while it is undecided
* but rise without waiting for the other output. Five tiles.

.subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS
XMN_FA1 GRANT_A_B GRANT_B_B MID_A VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA1 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_EA1 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FA1 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_FA2 GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RA GRANT_A_B REQ_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_OA1 GNT_A GRANT_A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_OA2 GNT_A GRANT_A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_OA1 GNT_A GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_FB1 GRANT_B_B GRANT_A_B MID_B VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB1 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_EB1 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FB1 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_FB2 GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RB GRANT_B_B REQ_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_OB1 GNT_B GRANT_B_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_OB2 GNT_B GRANT_B_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_OB1 GNT_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends sr_arbiter_1
