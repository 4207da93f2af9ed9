* test case: a DAO21_X2 gate wider than the table
.subckt DAO21_X2_A2 A2 VSS
XMNA2 VSS A2 VSS VSS sg13_lv_nmos w=1.750u l=0.130u ng=1 m=1
.ends
