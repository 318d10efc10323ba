* Two column lines of a four-row array: RBL[1] carries 2.4 fF, RBL[0] 1.6 fF
.subckt arr RBL[1] RBL[0] BL[0] VSS
Cw0 RBL[0] VSS 1.0e-15
Cw1 BL[0] RBL[0] 0.6f
Cw2 RBL[1] VSS 2.4e-15
Cw3 BL[0] VSS 9e-15
XM1 RBL[0] G S VSS sg13_lv_nmos w=0.3u l=0.5u
.ends arr
