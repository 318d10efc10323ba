* kabrbl_cell with three capacitors on RBL (0.55 fF in all) and one elsewhere
.subckt kabrbl_cell WL RWL BL BLB RBL VDDC VDD VSS
X5 RBL RWL a VSS sg13_lv_nmos ad=0.102p pd=1.28u as=88f ps=0.88u w=0.3u l=0.5u pre_layout=0
Cw0 RBL VSS 3.5e-16
Cw1 RWL RBL 1.5e-16
Cw2 RBL VDD 5e-17
Cw3 BL VSS 9e-16
.ends
