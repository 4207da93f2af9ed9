* test case: a whole NAND2HS_X1 without MPB
.subckt NAND2HS_X1 A B Y VDD VSS
XMNA Y A n1 VSS sg13_lv_nmos w=0.630u l=0.130u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.630u l=0.130u ng=1 m=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.370u l=0.130u ng=1 m=1
.ends
