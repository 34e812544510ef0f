* Arbiter variant: a buffer after each filter

* The drawn cell with two inverters between each filter and its grant,
* so that the grant's load is not charged from the latch. Six tiles.

.subckt sr_arbiter_1 REQ_A REQ_B GNT_A GNT_B VDD VSS
XMN_FA GRANT_A_B GRANT_B_B MID_A VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RA2 MID_A REQ_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FA GRANT_A_B GRANT_B_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RA GRANT_A_B REQ_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_GA F_A GRANT_A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GA F_A GRANT_A_B GRANT_B_B VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_I1A FB_A F_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_I1A FB_A F_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_I2A GNT_A FB_A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_I2A GNT_A FB_A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_FB GRANT_B_B GRANT_A_B MID_B VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_RB2 MID_B REQ_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_FB GRANT_B_B GRANT_A_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_RB GRANT_B_B REQ_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_GB F_B GRANT_B_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_GB F_B GRANT_B_B GRANT_A_B VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_I1B FB_B F_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_I1B FB_B F_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMN_I2B GNT_B FB_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP_I2B GNT_B FB_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends sr_arbiter_1
