* sr_ring_stage_1, cut short before its end
.subckt sr_ring_stage_1 A EN Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X1 Y EN VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
