* test case: wire only
.subckt wire A VSS
c1 A VSS 5f
.ends
