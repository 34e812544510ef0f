* Small extraction in the format of Magic's ext2spice, the case of tests/rings/test_ring_cut.tcl

X0 ring_a_node_0 ring_a_tap VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X1 ring_a_node_0 ring_a_enable_high VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X2 ring_a_node_0 ring_a_tap a_100_200# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X3 a_100_200# ring_a_enable_high VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X4 VDD ring_a_node_0 ring_a_tap VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X5 ring_a_tap ring_a_node_0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X6 a_300_200# enable VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X7 a_300_200# enable VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X8 ring_a_enable_high a_300_200# VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X9 VSS a_300_200# ring_a_enable_high VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X10 a_500_200# ring_a_tap VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X11 a_500_200# ring_a_tap VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X12 a_600_200# a_500_200# VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X13 a_600_200# a_500_200# VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X14 a_700_200# rst_n VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X15 a_700_200# rst_n VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X16 ring_b_node_0 ring_b_tap VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X17 ring_b_node_0 ring_b_enable_high VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X18 ring_b_node_0 ring_b_tap a_100_900# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X19 a_100_900# ring_b_enable_high VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X20 VDD ring_b_node_0 ring_b_tap VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X21 ring_b_tap ring_b_node_0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X22 a_300_900# enable VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X23 a_300_900# enable VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X24 ring_b_enable_high a_300_900# VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X25 VSS a_300_900# ring_b_enable_high VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X26 a_500_900# ring_b_tap VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X27 a_500_900# ring_b_tap VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X28 a_600_900# a_500_900# VDD VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X29 a_600_900# a_500_900# VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X30 a_700_900# rst_n VDD VDD sg13_lv_pmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X31 a_700_900# rst_n VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
C0 ring_a_tap VSS 2.0f $ **FLOATING
C1 ring_a_node_0 ring_a_tap 0.5f
C2 ring_a_node_0 VSS 1.2f $ **FLOATING
C3 ring_a_enable_high VSS 3.0f $ **FLOATING
C4 a_500_200# VSS 0.6f $ **FLOATING
C5 ring_a_tap a_600_200# 0.3f
C6 a_600_200# a_700_200# 0.7f
C7 ring_a_node_0 a_700_200# 0
C8 ring_a_enable_high a_300_200# 1.2e-16
C9 VDD ring_a_tap 0.1f
C10 ring_b_tap VSS 2.4f $ **FLOATING
C11 ring_b_tap ring_b_node_0 0.5f
C12 ring_b_node_0 VSS 1.0f $ **FLOATING
C13 ring_b_enable_high VSS 2.5f $ **FLOATING
C14 a_500_900# VSS 0.6f $ **FLOATING
C15 a_600_900# ring_b_tap 0.3f
C16 a_600_900# a_700_900# 0.7f
C17 a_700_900# ring_b_node_0 0
C18 ring_b_enable_high a_300_900# 1.2e-16
C19 VDD ring_b_tap 0.1f
