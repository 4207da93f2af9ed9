* LACE bench loads of stage 1

* Inputs of cells not drawn yet, as the gates of sizing/sizes.txt that face the pin
*   One gate per device, with drain and source on the device's own rail. benches/tests/loads.test holds
*   every width to the table.
.subckt DAO21_X2_A1 A1 VSS
XMNA1 VSS A1 VSS VSS sg13_lv_nmos w=1.710u l=0.130u ng=1 m=1
.ends
.subckt DAO21_X2_A2 A2 VSS
XMNA2 VSS A2 VSS VSS sg13_lv_nmos w=1.710u l=0.130u ng=1 m=1
.ends
.subckt DAO21_X2_B B VSS
XMNB VSS B VSS VSS sg13_lv_nmos w=1.710u l=0.130u ng=1 m=1
.ends
.subckt LSUM_X1_H H VDD VSS
XMNIH VSS H VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMPIH VDD H VDD VDD sg13_lv_pmos w=0.460u l=0.130u ng=1 m=1
XMNS1 VSS H VSS VSS sg13_lv_nmos w=1.190u l=0.130u ng=1 m=1
XMPS0 VDD H VDD VDD sg13_lv_pmos w=1.810u l=0.130u ng=2 m=1
.ends
.subckt INV_X4_A A VDD VSS
XMN VSS A VSS VSS sg13_lv_nmos w=2.960u l=0.130u ng=2 m=1
XMP VDD A VDD VDD sg13_lv_pmos w=4.480u l=0.130u ng=4 m=1
.ends

* NAND2HS_X1 whole, because q4 is a stage-1 output
.subckt NAND2HS_X1 A B Y VDD VSS
XMNA Y A n1 VSS sg13_lv_nmos w=0.630u l=0.130u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.630u l=0.130u ng=1 m=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.370u l=0.130u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.370u l=0.130u ng=1 m=1
.ends

* Stage-1 copies, each with LHGEN4_X1 on a supply of its own (VCELL) for the contention bench

* LHGEN4_X1 at bit 3: h4(3) feeds yn(7), the sum of bit 4 and the INV_X4 of yn'(3)
*   The 6 fF is the local wire of h4 (10 um at 0.60 fF/um) and the 9 fF is the hop of four bits,
*   half the eight-bit yn wire, lumped at the far gate until the routed adder gives its own.
.subckt stage1_bit3 A0 B0 A1 B1 A2 B2 A3 B3 CLK Y H4 VCELL VDD VSS
xcell A0 B0 A1 B1 A2 B2 A3 B3 CLK Y VCELL VSS LHGEN4_X1
xhalf Y H4 VDD VSS INVHS_X1
cwire Y VSS 5f
xyn H4 VSS DAO21_X2_A2
xsum H4 VDD VSS LSUM_X1_H
xcopy H4 VDD VSS INV_X4_A
clocal H4 VSS 6f
chop H4 VSS 9f
.ends

* LHGEN4_X1 at bits 8 to 11: h4 feeds yn(i) and xn(i) and, across the hop, yn(i+4)
*   tn4 is held high, so q4 follows hn4 and its NAND2HS_X1 loads hn4 the most. q4 drives xn(i+4)
*   across the same hop.
.subckt stage1_bit8 A0 B0 A1 B1 A2 B2 A3 B3 CLK Y H4 Q4 VCELL VDD VSS
xcell A0 B0 A1 B1 A2 B2 A3 B3 CLK Y VCELL VSS LHGEN4_X1
xhalf Y H4 VDD VSS INVHS_X1
xq Y VDD Q4 VDD VSS NAND2HS_X1
cwire Y VSS 5f
xyn H4 VSS DAO21_X2_B
xxn H4 VSS DAO21_X2_B
xyn4 H4 VSS DAO21_X2_A2
clocal H4 VSS 6f
chop H4 VSS 9f
xxn4 Q4 VSS DAO21_X2_A2
chopq Q4 VSS 9f
.ends
