# Routed blocks

The routed block is stage 1 of the 16-bit Ling adder (lace_stage1). For every bit i from 0 to 15, an LHGEN4_X1 takes a(i) to a(i-3) and b(i) to b(i-3) and discharges its dynamic node hn4(i) = !H(i:i-3) while CLK is high, and an INVHS_X1 turns that node into h4(i) = H(i:i-3). Four INV_X1 driven by h4(0) to h4(3) give the static copies yn(0) to yn(3), which will feed the eight-bit wires of the next stage. They are INV_X1 until INV_X4 is drawn.

The operand pins below bit 0 (at bits 0, 1 and 2) take a(0) and b(0). That is exact, because a repeated bit 0 adds only terms that g(0) already covers, so bit 0 gives g(0), bit 1 gives H(1:0) and bit 2 gives H(2:0) (doc/design_review.rst, finding 1).

The block is placed and routed by OpenROAD on LaceSite rows with TAP, FILL1 and FILL2, so it holds every row cell of the library, and its GDS is what the sign-off's routed check judges. Later stages of the adder are added to the same generator.

| port | direction | width | function | layer |
|---|---|---|---|---|
| a, b | input | 16 | operands | Metal2 or Metal3, placed by the pin placer |
| CLK | input | 1 | precharge while low, evaluate while high | Metal2 or Metal3 |
| h4 | output | 16 | H(i:i-3) | Metal2 or Metal3 |
| yn | output | 4 | !H(j:j-3) for j = 0 to 3 | Metal2 or Metal3 |
| VDD, VSS | supply | | | TopMetal1 straps |

CLK is a block port until the clock cells exist.

## Building

You build the block from the project root with `make block` and run its tests with `make check-block`. The block needs the cell views (build/lef and build/gds) of every cell in CELLS of the Makefile and build/lib/lace_typ_1p20V_25C.lib, and make builds them first when they are missing. PDK_ROOT and FLOW_HOME must point at the kit and at OpenROAD-flow-scripts.

| file in build/block/lace_stage1 | written by |
|---|---|
| lace_stage1.v | block/generate.tcl |
| 6_final.odb, 6_final.def, 6_final.v | block/flow.tcl (OpenROAD, 4 threads) |
| 6_final.gds | block/stream.py, which calls the flow scripts' def2stream in place |
| flow.log, stream.log, 5_route_drc.rpt | the steps above |
| sim/stage1_tb.vvp, sim/stage1_tb.log | block/simulate.tcl |

The generator takes the library's row cells from CELLS and refuses to write a block that leaves out one of them, apart from TAP, FILL1 and FILL2, which the flow places. It also refuses a block that uses a cell outside the library.

The flow stops with an error when an input is missing, when the detailed router leaves any violation, when a row cell is missing from the block, or when PMOS diffusion in a row can lie more than 20 um from a tie. The merge stops when a cell in the GDS differs from its drawn layout or when the TAP's ties do not cover the span that the tie check assumes. To run the sign-off's routed check on the result, use `signoff run signoff/lace.toml --only routed -v`.

## Logic check

`make simulate-block`, which `make check-block` runs first, simulates lace_stage1.v in Icarus with the cells' models from verilog/ and compares it with block/tests/ling_model.v. The model computes H(i:i-3) = g(i) + g(i-1) + t(i-1) g(i-2) + t(i-1) t(i-2) g(i-3) from g(i) = a(i) b(i) and t(i) = a(i) + b(i), with g and t taken as zero below bit 0, and does not use the cell functions.

Each vector is applied in two phases of 1 ns. The testbench drives CLK low and sets the operands, and at the end of precharge it expects every h4 low and every yn high. It then raises CLK, and at the end of evaluate it compares every h4(i) with the model and every yn(j) with its inverse. The models' path delays are kept (`-gspecify`).

| vectors | operands |
|---|---|
| 65,536 | every pair of a[7:0] and b[7:0], with the upper byte of each operand equal to the lower one |
| 20,000 | random a and b from `$random` with seed 42 |

Because the upper byte repeats the lower one, the four-bit window of every bit from 8 to 15 also takes all 256 values of its eight operand bits in the first set.

The testbench prints a mismatch line for every wrong output, naming its vector, and ends with the counts of passed and failed vectors. block/simulate.tcl compiles a watchdog with the testbench that ends the run by simulated time, one vector after the count at 2000 ps a vector (171,074,000 ps for stage 1), so a testbench that never finishes fails instead of running on. The check fails when a cell has no model, when iverilog or vvp fails, when the watchdog stops the run, when a line of the output is not a mismatch, the summary or a `tb:` line of a form that the testbench's own formats can print, when the failed count differs from the number of vectors that the mismatch lines name, or when the summary does not count exactly 85,536 vectors with none failed. The watchdog bounds simulated time only, so a testbench that loops without advancing time is ended only by the CI job's own limit. To simulate other models, for example freshly built ones, set BLOCK_MODELS (`make simulate-block BLOCK_MODELS=build/verilog`).

## Settings

The settings are in block/config.tcl.

| setting | value |
|---|---|
| utilisation | 60% of the core area is taken by the netlist's cells (taps and fill not counted), 59.3% after rounding to whole rows and sites |
| rows | 7 rows of 80 sites, alternating N and FS |
| die | 48.00 um wide and 45.36 um high |
| core margin | 5.04 um top and bottom, 4.8 um left and right |
| tap distance | 10 um |
| power grid | Metal1 followpins, 0.44 um wide, on the rails, TopMetal1 straps 2.2 um wide at a 16 um pitch |
| signal routing | Metal2 to Metal4 |
| dynamic nets | outputs of LHGEN4_X1, at twice the minimum spacing on Metal2 to Metal4 |
| seed | 42 (detailed router) |

The power grid has no Metal2 strap, because a strap on the pin-access layer would cut off the pins of any cell below it. The rails are joined to TopMetal1 through the via stack, as in the kit's own platform.

The dynamic nets hn4(i) are routed with a non-default rule (create_ndr) of 0.42 um spacing on Metal2 to Metal4, twice the minimum, because only the keeper holds such a node against charge coupled from a falling neighbour (doc/design_review.rst, finding 15). The router tapers a net to the default spacing where it enters a pin and marks that stretch TAPER in the DEF, so the rule does not hold there.

block/spacing.py measures the spacing on the routed DEF with KLayout, and CI does not run it. For each net of the rule and each layer, it reports the least spacing from the net's wires, vias and patches to the metal of any other net, the length of wire that faces another net across less than the rule's spacing, and the least spacing of the wires drawn under the rule (every wire that is not tapered). The figures below come from the block built by `make block` at commit 048f8ca, measured with block/spacing.py as it was first committed, by this command:

```
$PYTHON_EXE block/spacing.py --def build/block/lace_stage1/6_final.def \
    --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/lace_site.lef build/lef/*.lef \
    --rule dynamic --layer Metal2 Metal3 Metal4
```

| layer | least spacing | wire closer than 0.42 um | least spacing of the wires under the rule |
|---|---|---|---|
| Metal2 | 0.275 um | 10.715 um in 10 of the 16 nets | 0.568 um |
| Metal3 | 0.501 um | none | 0.542 um |
| Metal4 | 2.404 um (hn4(12) only) | none | 2.423 um |

Every wire drawn under the rule kept at least 0.542 um from other nets, so all the metal closer than 0.42 um is tapered wire, a via or a patch. The nets hn4(0) to hn4(4), hn4(10), hn4(11) and hn4(13) to hn4(15) come within 0.275 um of another net (0.280 um for hn4(1)) over 0.245 to 2.125 um of wire each, and the other six nets keep at least 0.590 um.

## Tap pitch

The tap distance of 10 um and its derivation from LU.a and LU.b are given in doc/template.md (Tap pitch). After routing, block/taps.tcl measures each row in a straight line from the far edge of its PMOS band (2.83 to 4.53 um in the template) to the Activ of the nearest NWell tie in the same row (4.87 to 5.21 um in TAP). Band and tie are mirrored together in an FS row, so the band's far edge lies 2.04 um from the tie row in either flip. The worst point of a row is its start, its end or the middle of a gap between two ties, and the flow stops when any of them lies more than 20 um from a tie. A ROW line that the check cannot read, a row without a tap and a tap flipped against its row stop the flow too.

The worst point of the block built by `make block` is the start of ROW_1 (x = 4.8 um), 19.44 um along the row from its tie and 19.547 um in a straight line. Along the row, the 20 um limit leaves about 19.90 um.

The check counts ties of a row's own row only. The kit's DRC deck also credits ties of the neighbouring row in the shared NWell, so it is looser. Two trial runs, which CI does not repeat, compare the two on stage 1. Each applies a patch from tests/cases/block in a copy of the project at commit 048f8ca, runs `make block` and then `signoff run signoff/lace.toml --only routed`, which runs the kit's DRC deck and LVS on the block. The patch sets the tap distance and lets the flow go on after its tie check fails.

| patch | tap distance | flow's tie check | kit's DRC deck |
|---|---|---|---|
| tap_15um.patch | 15 um | fails, with the start of ROW_1 30.069 um from a tie (30.000 um along the row) | no violation |
| tap_25um.patch | 25 um | fails, because ROW_1 and the other odd rows have no TAP | 13 LU.a and 5 LU.b violations |

The deck therefore passes a block whose rows reach 30 um from their own ties.

## Tests

| test | what it shows |
|---|---|
| block/tests/generate.test | stage 1 has 16 LHGEN4_X1 on the right operand bits (a(0) and b(0) below bit 0), each driving an INVHS_X1, and four INV_X1 copies, with its ports declared and one driver on every net; a library row cell that the block leaves out, a used cell outside the library, an unknown design and a missing library are refused |
| block/tests/simulate.test | a full log passes, and failed vectors are counted by the vectors that the mismatch lines name (one vector with two lines, two with three); a run one vector short, a missing or repeated summary, an unreadable line, a `tb:` line of no form in stage1_tb.v, a mismatch line without its vector and a failed count that differs from the named vectors (1 against 0, 3 against 1, 1 against 2) fail; two inverters simulate with the committed INV_X1 model and pass with a bound of 2001 ps, while a bound of 1998 ps, a testbench that never ends, a bound of 2^64 ps, a period that is 0, negative, has a leading zero or is missing, 0 vectors or one too many, a missing model or testbench, `-work` without its value and `-minutes` fail (cases in tests/cases/block) |
| block/tests/taps.test | a tie 19.99 um from the far edge of the PMOS band passes and one 20.01 um away fails, a tie 19.99 um along the row (20.09 um in a straight line) fails, a row start is found worst in the first and in the second of two rows, two rows side by side at the same height with the only tap in one of them fail for the other, in either order, a command line one argument short or long exits 2, and a row without a tap, an unreadable ROW line or a tap flipped against its row fails (DEF fragments in tests/cases/block) |
| block/tests/flow.test | a missing Liberty, netlist or cell LEF and an empty list of row cells stop the flow, and a missing DEF stops the merge |
| block/tests/spacing.test | on hand-written DEF cases, a tapered stretch 0.415 um from another net counts its 1.7 um facing run and wires 0.425 um or exactly 0.420 um away count none; a net's own via pad is its own metal and another net's pad is found; a wire crowded on both sides counts once; the least of a layer, a net and the block is found first and later; a via array is placed element by element; a missing DEF or LEF, an unknown rule, a layer outside the rule, a net without wire, an unreadable point, a wire past a via, a diagonal wire, a cell without LEF or drawing on a measured layer, a short and a rule without neighbours fail (cases in tests/cases/block) |

The runner (`tclsh tests/all.tcl block/tests`) ends with a line of passed and failed counts and exits with a non-zero status on any failure.

The sign-off's fault check plants tests/faults/stage1_self_tie.patch in a copy of the project. The patch ties A3 of bit 1 to a(1) instead of a(0), and `make simulate-block` must then fail with mismatches.

## Limits

The PMOS band and the row height are read from cells/template/lace.tcl, but the height of the NWell tie is written in block/taps.tcl, and the merge confirms only the tie's x span in the GDS. A TAP redrawn with its tie at another height needs the figure changed there as well.

The odd rows must be at least 20.16 um wide to hold their first tap. A narrower core leaves a row without a tap, and the flow stops. Stage 1 was also built at 50% and 70% utilisation in trial runs that CI does not repeat. Each applies a patch from tests/cases/block in a copy of the project at commit 048f8ca and runs `make block` there.

| utilisation | patch | rows | cells in the core | detailed router | flow |
|---|---|---|---|---|---|
| 50% | utilisation_50.patch | 8 rows of 83 sites | 50.0% | 0 violations | passed |
| 60% | none | 7 rows of 80 sites | 59.3% | 0 violations | passed |
| 70% | utilisation_70.patch | 7 rows of 68 sites | 69.7% | 0 violations | passed |

The utilisation study belongs to the area report that plan:report:area_per_bit holds open.
