* INV_X1 with its devices' kinds exchanged
.subckt INV_X1 A Y VDD VSS
XMP Y A VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ends
