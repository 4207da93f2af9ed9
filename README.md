# LACE

LACE (Ling Adder Compound-domino Elements) is a small cell library for IHP SG13G2 on a 12-track row, 5.04 um tall on a 0.48 um site. It carries the domino and compound-domino Ling carry path of the energy-efficient adder paper (Energy-Efficient Design Methodologies: High-Performance VLSI Adders, Section V-C) into open silicon, so that an open design can get a fast and compact adder. The goal that proves the library is a 16-bit three-stage Ling adder that OpenROAD places and routes from LACE cells alone. That adder is not built yet.

The plan is in the architecture document that the project is built from, and the project's own review of it is doc/design_review.rst. The row template is described in doc/template.md.

## Cells

| cell | sites | function | state |
|---|---|---|---|
| INV_X1 | 3 | Y = !A, the unit inverter (NMOS 0.74/0.13, PMOS 1.12/0.13) | drawn, characterised at two corners |
| INVHS_X1 | 4 | Y = !A, the high-skew static half of stage 1 (NMOS 1.10/0.13, PMOS 3.36/0.13 in two fingers) | drawn, characterised at two corners |
| LHGEN4_X1 | 16 (38.71 um2) | Y = !(CLK & (A0&B0 \| A1&B1 \| (A1\|B1)&A2&B2 \| (A1\|B1)&(A2\|B2)&A3&B3)), the footed domino H(i:i-3) of stage 1, with keeper and inner-node precharge | drawn, characterised at two corners, judged by its benches with its loads in the adder |
| TAP | 2 | NWell and substrate ties | drawn |
| FILL1 | 1 | rails and wells | drawn |
| FILL2 | 2 | rails and wells | drawn |

Every other cell of the architecture is still open in signoff/pending. Their device sizes are already fixed by the sizing study in sizing/, which measures the logical effort of the kit's inverter, NAND2 and NOR2 and sizes the adder's critical path to its evaluate budget at the slow corner. Its table sizing/sizes.txt gives every device of every cell, and a test holds each schematic to it (sizing/README.md).

The INV_X1 PMOS is 1.5 times as wide as its NMOS, which balances rise and fall at a fanout of four. In the CI run named below, `char/fo4.tcl` measured a stage delay of 58.9 ps (output falling) and 58.1 ps (rising) at typ_1p20V_25C, and 93.7 ps and 91.9 ps at slow_1p08V_125C, on a chain of extracted INV_X1 each loaded by four copies. INV_X1 has the devices of the kit's sg13g2_inv_1, and `char/kitcheck.tcl` compares the two at 50 ps of input slew into 5 fF. Against the kit's typical Liberty, INV_X1 takes 3.08 fF on A against 2.87 fF and falls in 40.8 ps against 39.0 ps, within the 10% and 5% bounds, but rises in 43.8 ps against 41.5 ps, 5.6% slower. The kit's sg13g2_inv_1, extracted and characterised by the project's own flow, gives 3.09 fF, 44.1 ps and 41.0 ps, which suggests that the gap comes from the two ways of characterising rather than from the layout. The rise stays listed as a miss (miss:inv_x1:kit_rise_delay).

## Stage 1 of the adder

LHGEN4_X1 forms !H(i:i-3) on its dynamic node Y, and INVHS_X1 turns it into h4(i). The block in block/ routes stage 1 of the 16-bit adder from these cells, and an Icarus testbench checks it on every operand pair of bits 0 to 7 and 20,000 random vectors (block/README.md).

The benches in benches/ judge LHGEN4_X1 with its worst loads in the adder, side by side: h4 at bit 3, and h4 and q4 at bits 8 to 11, each with the four-bit hop (benches/README.md). The charge-sharing bench runs the sequences that the project's charge-sharing search found worst for the lowest Y and for the recovery (benches/search.md). Evaluate and charge sharing run at each corner's own temperature. Hold and contention run at -40, 25 and 125 C at each corner, and the table gives the worst of the three with the temperature where it fell. In the sign-off of the CI run named below the cell gave:

| row | slow_1p08V_125C | typ_1p20V_25C | limit |
|---|---|---|---|
| evaluate, CLK to h4 at bit 3 | 498.0 ps at 125 C | 315.1 ps at 25 C | |
| evaluate, CLK to h4 at bits 8 to 11 | 496.3 ps at 125 C | 313.0 ps at 25 C | |
| evaluate, CLK to q4 at bits 8 to 11 | 530.1 ps at 125 C | 333.8 ps at 25 C | |
| evaluate, slowest output | 530.1 ps at 125 C, missed | 333.8 ps at 25 C | 480 ps |
| charge sharing, static-half peak on the bench's sequences (q4) | 0.171% of VDD at 125 C | 0.117% of VDD at 25 C | 10% |
| charge sharing, Y back above 90% after CLK, and the lowest Y | 788.1 ps and 80.97% of VDD at 125 C | 639.3 ps and 81.79% of VDD at 25 C | 1000 ps |
| hold, lowest Y over 10 us with CLK high | 99.993% of VDD at 125 C | 99.975% of VDD at 125 C | at least 90% |
| hold, highest static-half output | 0.00038% of VDD at 125 C | 0.0020% of VDD at 125 C | 10% |
| contention, supply current late in precharge | 0.00045 uA at 125 C | 0.0036 uA at 125 C | 5 uA |

The latest recovery and the lowest Y come from different sequences of the search (22 and 163 at the slow corner), and each is the worst that the bench found. The static-half peak is higher on a sequence that the bench does not carry. The search of benches/search.md (`make -j2 search`, 300 sequences from seed 1 on the inputs of commit 3235431, cell as drawn) found 0.636% of VDD at slow_1p08V_125C and 0.456% at typ_1p20V_25C, both on sequence 92 at bits 8 to 11, 3.7 and 3.9 times the bench's figures and well within the 10% limit.

The evaluate row misses at the slow corner once the bench carries the hop and times q4, and it stands on the open list (lace:spec:evaluate_LHGEN4) for the second pass of the sizing model, which finds the drive for that load. With its keeper halved, the cell recovers from the searched charge sharing in 1176 ps at slow_1p08V_125C, so the sign-off's fault keeper_halved_lhgen4 is caught.

Each cell lives in cells/NAME/. The xschem schematic NAME.sch is the source of truth. Its exported netlist is committed in netlist/, and the Magic script NAME.tcl draws the layout from the widths and lengths in that netlist. LEF is written by Magic and committed in lef/. Liberty for typ_1p20V_25C and slow_1p08V_125C is in lib/, characterised by char/ on the netlists that `signoff extract` writes. The Verilog models in verilog/ take their specify delays from the typical Liberty. GDS, extracted netlists and every other build output stay in build/ and are never committed.

## Commands

You need the machine's tools on PATH (xschem, Magic, ngspice, KLayout, OpenROAD, OpenSTA, Yosys, Icarus Verilog, Netgen), PDK_ROOT with ihp-sg13g2 and FLOW_HOME with OpenROAD-flow-scripts. You also need `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from it is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on the open list, signoff/pending.

| command | what it does |
|---|---|
| `make` | builds every view of every cell and the routed block |
| `make check` | runs the project's tests and `signoff run signoff/lace.toml` |
| `make sizing` | measures the kit's logical effort and writes the sizing table |
| `make -j2 search` | runs the charge-sharing search of LHGEN4_X1 (about 40 minutes, outside `make check`) and writes benches/search.md and benches/sequences.sp |

`make netlists`, `make lefs` and `make sizings` copy a fresh netlist, LEF or sizing table into the committed folders after you change a schematic, a layout or the sizing script. The sign-off compares the committed LEF with the one just built.

.ci/run installs the Debian packages that the build uses and runs `make check` with an empty HOME. It prints signoff/pending and the time of each step.

## Step times

The times below come from `.ci/run` on a clean clone of commit 363b6a4 on this eight-core machine. The sign-off runs its checks side by side, so their times overlap and the sign-off step is the wall time of the whole run. The budget is 60 minutes on two cores, about 20 minutes on eight.

| step | time (s) |
|---|---|
| cell views (xschem netlists, Magic layout and LEF) | 1 |
| extraction (`signoff extract`, six cells) | 10 |
| characterisation (two corners, both Liberty files and the Verilog models) | 307 |
| logical effort and sizing (50 decks at two corners, the direct FO4 chains, then the sizing search) | 69 |
| routed block (stage 1 of the adder, OpenROAD and KLayout at 60% utilisation) | 34 |
| wide-metal spacing (its tests, every cell and the routed block) | 27 |
| template tests | 0 |
| characteriser tests, fanout-of-4, kit, energy and grid checks | 110 |
| block tests, the Icarus check of stage 1 and the spacing tests | 19 |
| sizing tests (the effort check's chain on the kit takes 18 s of them), effort check results and stage-1 comparison | 24 |
| bench tests (the bench loads against the sizing table, the picks of every deck and the tests of the charge-sharing search) | 0 |
| sign-off, whole run | 273 |
| `make check` in all | 874 |

| sign-off check | time (s) |
|---|---|
| lock | 0 |
| lef | 1 |
| original | 1 |
| lvs | 2 |
| pex | 2 |
| rebuilt | 3 |
| liberty | 3 |
| drc | 14 |
| routed | 15 |
| abutment | 30 |
| logic | 55 |
| arcs | 59 |
| spec | 93 |
| goals | 0 |
| faults | 179 |

Characterisation is the longest step. Of its 1,137 decks, 1,024 are the leakage states of LHGEN4_X1, one operating point each. The charge-sharing search of the benches takes about 40 minutes on eight cores and is not part of `make check`.

The same characterisation took 273 s in the earlier run of b309c27 and 419 s in a run of bdeb358 while other work shared the machine, so a step's time on this machine can vary by half from one run to the next.

## Sign-off status

The run above ended SIGNOFF OPEN. The checks spec and goals stay open on rows that the locked list allows: the spec rows of LTGEN4_X1 and DAO21_X2, which are not drawn yet, the rows of the routed 16-bit adder, which is not built yet, the evaluate row of LHGEN4_X1, which misses at the slow corner with the adder's loads, and the area goal of LTGEN4_X1. Every other check passed, the other spec rows of LHGEN4_X1 and every fault among them. The project's own misses (the sizing model's path over its budget, its INVHS_X1 stage against ngspice, and INV_X1's rise against the kit's Liberty) stand on the open list under miss, each figure under its own row.
