* test case: a load of a cell that the table lacks
.subckt XOR2_X1_A A VSS
XMNA VSS A VSS VSS sg13_lv_nmos w=0.740u l=0.130u ng=1 m=1
.ends
