* sr_ring_stage_1 with a comment between its continuation lines
.subckt sr_ring_stage_1 A EN
* output and supplies
+ Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X1 Y EN VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X2 mid A Y VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X3 VSS EN mid VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
.ends sr_ring_stage_1
