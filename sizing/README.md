# Logical effort and sizing

Every device width of every LACE cell comes from one sizing script. It takes the logical effort g and parasitic delay p of the kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1, measured in ngspice at the typical (mos_tt, 1.2 V, 25 C) and slow (mos_ss, 1.08 V, 125 C) corners, and sizes the adder's critical path to its evaluate budget at the slow corner with d = gh + p per stage (Energy-Delay Estimation Technique for High-Performance Microprocessor VLSI Adders, Section 2.1). Its output is a committed table of devices, and a test holds every schematic in netlist/ to it.

| file | what it holds |
|---|---|
| sizing/effort.csv | g and p of the kit's gates, per corner, input pin and output edge, with every measured point |
| sizing/sizes.txt | every device of every cell: kind, width, length and fingers |
| sizing/path.txt | the critical path, the precharge path and the clock tree as the sizes predict them, beside their budgets |
| doc/logical_effort.md | the effort figures and their checks against a direct FO4 chain and the kit's Liberty |

All four are generated. The sign-off's rebuilt check compares each with the copy that `make sizing` has just built, so you change a size by changing the script, running `make sizing sizings` and committing the four files together with the schematic.

## Logical effort

sizing/effort.tcl measures each gate in a chain of five stages, built from the kit's cell netlist and driven by a 50 ps ramp that rises at 0.1 ns and falls at 1.5 ns. Every stage drives the next stage's measured input and h - 1 side copies on the same pin, for h = 1, 2, 3, 4 and 6. Each side copy drives h copies of its own with open outputs, so the gates that load a stage switch with a realistic load. The other input is tied to VDD on the NAND2 and to VSS on the NOR2. The third stage is measured, because its input edge comes from a stage at the same fanout. Delays run from 50% to 50% of VDD and slews from 20% to 80%.

A straight line d = Sh + P is fitted by least squares over the five fanouts, separately for the output's rising edge, its falling edge and their mean. tau is the inverter's mean slope, every gate, pin and edge gets g = S / tau and p = P / tau, and the fitted FO4 delay is tau (4 + p) of the inverter's mean edge.

The step limit of each run is 2 ps times the fanout. Against a 1 ps limit over a 4.2 ns run, this moved no delay of the table by more than 0.71 ps and no slew by more than 1.44 ps.

### Table

sizing/effort.csv opens with its generator's comment line and a header row. Every record then takes one row with the same 17 columns, and the `record` column says which of them it fills. Every other column of the row is left empty.

| record | key columns | value columns |
|---|---|---|
| tau | corner | tau_ps, fo4_ps |
| effort | corner, gate, pin, edge | slope_ps, intercept_ps, g, p, residual_ps |
| point | corner, gate, pin, fanout | rise_ps, fall_ps, slew_rise_ps, slew_fall_ps |

The edge is the output's edge (rise, fall or mean), and residual_ps is the largest residual of the fit. In a point row, rise_ps and fall_ps are the delays to the output's rising and falling edge, and slew_rise_ps and slew_fall_ps are the slews of the measured stage's rising and falling input, which is the output of a stage at the same fanout. `lace::effort::read` fails on a missing file, a header that differs, a row of another column count, a row of an unknown record or with its columns out of place, a value that is not a number, or a missing corner, gate, pin, edge or fanout. `lace::effort::get` gives g and p of the input with the greater g.

### Results and checks

The figures of the committed table are in doc/logical_effort.md, which `make sizing` writes from the table and the check results, so that they are kept in one place. sizing/effortcheck.tcl compares the table with two other sources:

| comparison | reference |
|---|---|
| fitted FO4 | a direct chain of sg13g2_inv_1 in which every inverter drives four inverters, down to two levels below each side copy, mean of rise and fall on the middle stage |
| measured delay at h = 4, each output edge, the worst pin | the kit's Liberty at the measured input slew and four times its own pin capacitance |

Under `make sizing` it runs the two direct chains and writes its figures to build/sizing/effortcheck.csv without judging them, so that the page shows a miss as well as a pass. `make check-sizing` then runs it with `-judge` on that file, which exits non-zero if a figure is outside its bound or a row is missing. The bounds are given with the results.

## The sizing model

sizing/size.tcl works in microns of gate. The unit inverter is INV_X1 (NMOS 0.74 um, PMOS 1.12 um, the devices of sg13g2_inv_1), and a capacitance in fF is turned into microns of gate with the input capacitance of INV_X1 in the project's own Liberty at the slow corner (2.961 fF for 1.86 um). A stage whose pull network has n devices of width W in series on the switching path, and whose input drives Cin microns of gate, has

    g = g_inv,e * s_e(n) * (W0 / W) * Cin / 1.86
    p = p_inv,e * (W0 / W) * (s_e(n) D0 + w_e * sum over inner nodes k of s_e(n - k) Dk) / 1.86

for its output edge e, with W0 the unit device of that edge (0.74 um NMOS for a fall, 1.12 um PMOS for a rise) and Dk the drain widths on node k of the stack, counted from the output down. The kit's gates fix the two other figures:

| figure | from | slow corner |
|---|---|---|
| s_e(n), series penalty | each device beyond the first costs what the second one costs in the kit's gates: s(n) = 1 + (n - 1)(s(2) - 1), with s(2) = g(NAND2, fall) / g(INV, fall) and g(NOR2, rise) / g(INV, rise) | s(2) = 1.38 fall, 1.58 rise |
| w_e, weight of an inner drain | the inner node of the kit's NAND2 and NOR2, from their p on the pin that leaves that node charged | 0.38 fall, 0.61 rise |

A dynamic stage is slowed by its keeper as 1 / (1 - r), where r is the keeper's conductance over the stack's, and the PMOS conductance per micron against the NMOS is taken from the inverter's rise and fall efforts. The keeper is 0.30 um wide, and its length is set so that r is at most 0.10.

The critical path runs from the stage-1 clock pin through LHGEN4_X1 at bit 3, INVHS_X1 onto h4(3), DAO21_X2 at bit 7 onto yn(7) and its long wire, AOI21HS_X1 at bit 15, and the select of the LSUM_X1 that gives s(16). Each stage is timed on its deepest path with every node of that path discharged, and h4 carries the greater of its two loads (DAO21_X2, LSUM_X1 and INV_X4 at bit 3, or three DAO21_X2 at bits 8 to 11). The wires are estimates until the routed adder is extracted:

| wire | value | basis |
|---|---|---|
| dynamic net | 0.39 fF/um | Metal2 over Metal1 at double spacing with a neighbour on each side, from the kit's max rule file |
| static net | 0.60 fF/um | Metal2 over Metal1 with one neighbour at the least spacing, same file |
| local net | 10 um | a net within one bit |
| yn(4) to yn(7) | 35 um | eight bits of the adder |
| s port | 5 fF | a register's data pin and its wire |
| clock wire | 5 um per pin and a 50 um trunk | static nets, as above |

### How the sizes are chosen

The search moves six sizes: the stage-1 stack (LHGEN4_X1 and LTGEN4_X1 alike), the INVHS_X1 PMOS, the DAO21_X2 stack, the AOI21HS_X1 PMOS, the select devices of LSUM_X1 and its output inverter. It scans each in turn, in steps of 0.01 um, for the least path delay, and weighs every picosecond that a segment or the clock tree spends over its budget a thousand times. Stacks stay in one finger of their band (1.71 um of NMOS). A static PMOS starts in one finger (1.70 um) and gets a second only where its segment still misses and the finger helps it. Every device of the table takes the fewest fingers that fit its band and put each finger on the 5 nm grid (INV_X4's 4.48 um PMOS takes four). The other sizes follow from these:

| size | rule |
|---|---|
| high-skew pull-down (INVHS_X1, NAND2HS_X1, AOI21HS_X1) | half the width that would balance the pull-up |
| NAND2HS_X1 PMOS | the least that makes q4 no slower than h4 |
| precharge PMOS of each dynamic cell | the least that brings the falling CLK to the last static-half output low within 620 ps, which is the 1000 ps precharge phase less the clock tree's 300 ps and 80 ps of margin |
| inner precharge PMOS, keeper inverter | 0.30 um, the least the library draws |
| operand half of LSUM_X1 | 0.30 um NMOS and 0.46 um PMOS (0.92 um for the two series PMOS of its NOR2), because the operands settle before the clock |
| LSUM_X1 select inverter | a quarter of the gate it drives, at least 0.30 um |
| INV_X1, INV_X4, BUF_X2 | one, four and two unit inverters; BUF_X2 has a unit inverter in front |
| CKBUF_X4, CKBUF_X8 | four and eight unit NMOS with a PMOS that balances the edges, behind an inverter of a half, a third or a quarter of that, whichever gives the least tree latency |
| TIEHI, TIELO | 0.30 um |

The clock tree is a CKBUF_X8 root that drives CKBUF_X8 leaves for the 28 stage-1 pins and CKBUF_X4 leaves for the 20 stage-2 pins. For each group the script takes the leaf count that gives the least latency while the slew at the pins stays within 100 ps. The slew is read from the fit of the kit inverter's slew against fanout.

### Results

sizing/path.txt, from the CI run named at the end of this page, at the slow corner:

| segment | predicted (ps) | budget (ps) | |
|---|---|---|---|
| stage 1, LHGEN4_X1 and INVHS_X1 | 479.1 | 480 | met |
| stage 2, DAO21_X2 and AOI21HS_X1 | 312.8 | 280 | missed |
| sum, LSUM_X1 select and output | 160.0 | 160 | met |
| the three segments | 951.9 | 920 | missed |
| precharge, falling CLK at the clock pins to the last static half low | 620.0 | 620 | met |
| clock tree latency (4 CKBUF_X8 and 3 CKBUF_X4 leaves of 7 pins) | 316.1 | 300 | missed |
| slew at the clock pins | 94.6 | 100 | met |

| cell | sizes (um) |
|---|---|
| LHGEN4_X1, LTGEN4_X1 | stack 1.65, precharge 1.31, keeper 0.30/0.40, inner precharge 0.30 |
| DAO21_X2 | stack 1.71, precharge 0.71, keeper 0.30/0.27 |
| INVHS_X1 | PMOS 3.36 in two fingers, NMOS 1.10 |
| AOI21HS_X1 | PMOS 3.37 in two fingers, NMOS 0.97 |
| NAND2HS_X1 | PMOS 1.37, NMOS 0.63 |
| LSUM_X1 | select 1.19 and 1.81 (two fingers), output inverter 0.97 and 1.47 |

The stage-1 clock pin comes to 5.67 fF on LHGEN4_X1 and 6.14 fF on LTGEN4_X1, above the 3.6 fF that the plan's tree estimate assumed, and the tree's latency misses by 16.1 ps. Note that AOI21HS_X1 needs six PMOS columns in two fingers, one more than its 5-site budget. These misses stand on the open list (signoff/pending) as miss:review:evaluate_path_budget.

### Checks

sizing/stagecheck.tcl reads the sizes that size.tcl chose (build/sizing/solution.dict), writes the deepest path of LHGEN4_X1 into INVHS_X1 and NAND2HS_X1 from the sized netlists, loads h4 with the model's load, drives CLK with the benches' 100 ps ramp and compares each stage with the model at the slow corner. The bound is 30%.

| figure | model (ps) | ngspice (ps) | error |
|---|---|---|---|
| LHGEN4_X1, CLK to hn4 | 396.6 | 371.6 | +6.7% |
| INVHS_X1, hn4 to h4 | 82.5 | 189.8 | -56.5% |
| stage 1 in all | 479.1 | 561.4 | -14.7% |

The model has no term for a slow input edge, and the high-skew half sits behind a dynamic node that falls slowly, so its delay is 57% short. Each figure has its own row on the open list (miss:sizing:stage_model:LHGEN4_X1, miss:sizing:stage_model:INVHS_X1 and miss:sizing:stage_model:stage1), and only the INVHS_X1 row stands. The check fails on a miss without its row, on a row whose figure lies within the bound, and on any other row that begins with miss:sizing:stage_model. The sized stage 1 takes 561 ps in ngspice against its 480 ps budget.

The tests in sizing/tests cover the fit, the readers of the table and of the check results, the page's generator, the model's hand values, the picks of the slower edge, the last precharge chain and the fastest tree, each limit just inside and just past it, and a garbled or missing input. schematics.test holds every schematic in netlist/ to sizing/sizes.txt and requires that a cell without devices has no row. stagecheck.test runs sizing/stagecheck.tcl as a process with a stand-in ngspice (tests/cases/sizing/ngspice_standin.sh) that prints the measures each case needs, including a stage at 29.9% and one at 30.1%. effortcheck.test runs the chain path of sizing/effortcheck.tcl on the kit's Liberty with two ngspice decks, and each convention of the Liberty broken once.

## Commands

| command | what it does |
|---|---|
| `make sizing` | measures the effort table (50 decks, about a minute on eight cores), runs the two direct FO4 chains and writes the sizing table, the path report, the chosen sizes for the stage check, a sized netlist of every cell in build/sizing/netlists/ and the logical effort page |
| `make sizings` | copies the three tables into sizing/ and the page into doc/ |
| `make check-sizing` | runs the tests, judges the effort check results and runs sizing/stagecheck.tcl |

The sized netlists name each device as the table does, so that you can simulate a cell before its schematic is drawn.

The figures on this page come from `.ci/run` on a clean clone of commit fc8656c on the eight-core build machine, whose `make sizing` rebuilt the committed tables unchanged.
