* sr_ring_stage_1 schematic
*
* Y = !(A & EN). A drives the NMOS next to Y, EN the NMOS next to VSS.
* Every device is the image's single size.

.subckt sr_ring_stage_1 A EN Y VDD VSS
* Series pull-down, A next to Y
XMN_A Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XMN_EN mid EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* Parallel pull-up
XMP_A Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XMP_EN Y EN VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends sr_ring_stage_1
