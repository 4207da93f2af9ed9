# Benches

The benches are ngspice decks that the sign-off runs on the extracted cells at every corner, and at -40, 25 and 125 C where a row asks for it. Each prints its figures as `name = value`, and the rows that judge them are in signoff/lace.limits.toml. You can run one on its own while you design with `signoff sim signoff/lace.toml BENCH --corner slow_1p08V_125C`.

Every bench drives CLK with a ramp of 100 ps from 20 to 80% and keeps the input rule of the adder: a data input falls only while CLK is low, and rises during evaluate only within the cell's arrival window, 0 to 100 ps after CLK at 50% for a first-stage cell.

## Loads

Each stage-1 bench runs LHGEN4_X1 in two places of the adder, each with INVHS_X1 as its static half, and reports the worst of them. The copies and the loads they carry are written once in benches/loads.sp, which every deck includes.

| copy | hn4 (Y) carries | the static half drives |
|---|---|---|
| stage1_bit3 | INVHS_X1 and 5 fF | h4(3): the A2 input of the DAO21_X2 of yn(7), the H input of LSUM_X1 at bit 4, the INV_X4 of yn'(3), 6 fF of local wire and the 9 fF hop |
| stage1_bit8 | INVHS_X1, the A input of NAND2HS_X1 and 5 fF | h4(i): the B inputs of the DAO21_X2 of yn(i) and xn(i), the A2 input of yn(i+4), 6 fF and the hop |
| stage1_bit8, q4 | as above | q4(i): the A2 input of the DAO21_X2 of xn(i+4) and the hop |

The q4 load is not a copy of its own. At bits 8 to 11, hn4 drives INVHS_X1 and NAND2HS_X1 at once, so one copy carries both loads, with tn4 held high so that q4 follows hn4, and the benches measure h4 and q4 on it as two static-half outputs.

The hop is the wire across four bits, taken as half the eight-bit yn wire until the routed adder gives its own length. It is lumped at the far gate, and wire resistance is left out. DAO21_X2, LSUM_X1, INV_X4 and NAND2HS_X1 are not drawn yet, so each input is written as the gates of sizing/sizes.txt that face that pin, one gate per device, with drain and source on the device's rail. NAND2HS_X1 is written whole, because q4 is its output. benches/tests/loads.test holds every device of loads.sp to the sizing table, so a change of the table fails the test until the loads follow. Once a cell is drawn, its own pin takes the place of its stand-in.

Each copy gives LHGEN4_X1 a supply of its own (VCELL), which the contention bench measures and the other benches tie to VDD.

## Cases

| bench | LHGEN4_X1 case | figures |
|---|---|---|
| charge_share | Two cycles. The first evaluate discharges inner nodes, inputs fall early or late in the precharge after it, and in the second evaluate inputs rise after CLK with no path to ground while a neighbour falls from VDD to 0 in 50 ps through 4 fF onto Y. Every sequence runs on both copies. The three first sequences are below, and the worst sequences of the charge-sharing search follow them from benches/sequences.sp | LHGEN4_X1_out_pct, the highest static-half output (h4 and q4), and LHGEN4_X1_recovery_ps, the last time Y comes back above 90% after CLK at 50%, with a node still low 2.8 ns after CLK read as 2.8 ns. The figures of each copy and LHGEN4_X1_node_low_pct, the lowest Y, are reported |
| hold | CLK stopped high for 10 us after 1 ns of precharge, in the two states where every branch of the stack has one device off (the A inputs off, or the B inputs off), on both copies | LHGEN4_X1_node_pct, the lowest Y, and LHGEN4_X1_out_pct, the highest static-half output |
| contention | every input high through 2 ns of precharge, on both copies | LHGEN4_X1_precharge_ua, the larger current of the two cells averaged over the last 0.5 ns |
| evaluate | A1, A2, A3 and B3 high with A0 high and B0 low, set during precharge | LHGEN4_X1_ps, CLK at 50% to the slowest static-half output at 50%, and LHGEN4_X1_bit3_ps, LHGEN4_X1_bit8_ps and LHGEN4_X1_q4_ps for each output |

The first three charge-sharing sequences raise their late inputs 0 ps and 100 ps after CLK, with the neighbour falling as they rise:

| sequence | first evaluate | second evaluate | what shares charge |
|---|---|---|---|
| 1 | A2, A3 and B3 high, B3 falls early in the precharge | A1 rises, A2 and A3 stay high | little: the deep path discharges n1, n2 and m3, and the precharge refills m2, m3, n1 and n2 through A2, A3 and the inner precharge |
| 2 | B0, B2 and B3 high, all fall early | A0, B1, A2 and A3 rise together | m0, m2 and m3, discharged through B0, B2 and B3. B1 is low in the first evaluate, so it never discharges m1 |
| 3 | B0, B1, B2 and B3 high, all fall early | A0, A1, A2 and A3 rise together | m0 to m3 |

These sequences leave Y above 90% of VDD, because the neighbour falls while the rising inputs lift Y through their gate overlap.

## Charge-sharing search

benches/search.tcl looks for the sequences that take Y lowest and keep it down longest. It is a study outside CI. You run it with `make -j2 search`, which takes about 40 minutes on eight cores, and it writes benches/search.md and benches/sequences.sp. The charge_share bench includes the second file.

The search draws two-cycle sequences from a fixed seed (SEARCH_SEED, 1) and keeps SEARCH_COUNT (300) distinct ones. Each of the eight inputs rises in the first evaluate or stays low, an input that is high then either stays high or falls early (centred 142 ps after CLK falls through 50%) or late (centred 158 ps before CLK rises through 50%), and an input that is low in the precharge may rise 0, 50 or 100 ps after CLK at 50% in the second evaluate. A sequence is kept only if some input rises in the second evaluate and the second evaluate ends with no path to ground. The timing of both cycles is that of benches/charge_share.sp.

Each sequence runs twice on the extracted cell at one corner, with both load copies in one deck. The first run holds the neighbour high and finds the moment of the lowest Y of each copy within the first 400 ps after CLK. The second run lets each copy's neighbour fall at that moment, centred on it, and measures the lowest Y, the highest static-half output and the recovery. The search runs at slow_1p08V_125C and typ_1p20V_25C, with the cell as drawn and with its keeper halved by the patch of the fault keeper_halved_lhgen4, applied to a copy of the project and extracted there.

In the first run, Y often sits above VDD after the inputs rise, lifted by their gate overlap, and falls back slowly. Its lowest point within the window is then at the end of the window, so the neighbour falls about 400 ps after CLK, and the recovery of such a sequence counts those 400 ps.

An input reads first/fall/second in benches/search.md: its rise in the first evaluate (ps after CLK at 50%), its fall in the precharge (e or l) and its rise in the second evaluate, with - for no edge.

The report takes, for each corner and keeper, the sequence with the lowest Y and the one with the latest recovery, each once, and writes them into benches/sequences.sp on both copies. Each copy's neighbour falls at the moment that the search found on the cell as drawn, at the slow corner where VDD is below 1.14 V and at the typical corner otherwise. A corner added later takes the typical moments until the search is run there.

The bench is the search's second simulation. Its deck is written by another procedure and run by the sign-off, and it computes its figures in ngspice rather than in Tcl. In the CI run named in the README it agreed with the search on these figures:

| figure | copy, sequence | corner | search | bench |
|---|---|---|---|---|
| lowest Y (% of VDD) | bit 3, 163 | slow_1p08V_125C | 80.97 | 80.97 |
| recovery (ps) | bit 3, 22 | slow_1p08V_125C | 788.1 | 788.1 |
| recovery (ps) | bit 3, 166 | typ_1p20V_25C | 639.3 | 639.3 |

With the keeper halved, the bench run once at the slow corner on the extracted cell of the search's copy gave 1176 ps of recovery for sequence 163 on bit 3, against 1197 ps in the search. The bench lets the neighbour fall at the intact cell's moment (377.8 ps after CLK), and the search at the halved cell's own (399.8 ps), so the bench's figure is the earlier one. Both are past the 1000 ps row, and the sign-off's fault keeper_halved_lhgen4 catches the halved keeper there.

## Checks of the benches

Two runs show that the charge_share and contention decks see the faults that they judge. Each was made with `signoff sim` and ngspice-45 on the decks of commit 14c0c4c, in a copy of the project made with `rsync -a --exclude /build --exclude /.git`. The patch of tests/faults was applied there with `patch -p1`, and the two cells that the benches extract were drawn with `make build/gds/LHGEN4_X1.gds build/gds/INVHS_X1.gds`. The intact figures come from the same command on an unpatched copy. CI does not repeat these runs.

| deck | patch | corner | with the patch | intact |
|---|---|---|---|---|
| charge_share | keeper_deleted.patch (MPK removed) | slow_1p08V_125C, 125 C | lowest Y 78.71% of VDD, no recovery (2817.5 ps) | 80.97% and 788.1 ps |
| charge_share | keeper_deleted.patch | typ_1p20V_25C, 25 C | lowest Y 79.51% of VDD, no recovery (2817.5 ps) | 81.79% and 639.3 ps |
| contention | foot_shorted_lhgen4.patch (MNF shorted) | slow_1p08V_125C, -40, 25 and 125 C | 234.5, 225.2 and 225.2 uA | 0.0000097, 0.000017 and 0.00045 uA |
| contention | foot_shorted_lhgen4.patch | typ_1p20V_25C, -40, 25 and 125 C | 419.4, 397.9 and 384.5 uA | 0.000060, 0.00014 and 0.0036 uA |

You repeat a row with `signoff sim signoff/lace.toml charge_share --corner slow_1p08V_125C`, naming its deck and corner.

Without the keeper, Y of sequence 163 on bit 3 is still falling when the run ends at 7 ns, so the lowest Y is read there, and the recovery is the reading of a node still low at 6.9 ns. The foot patch draws a Metal1 strap from F to VSS in the layout and leaves the schematic as it is, so LVS fails on the patched cell too, and the bench runs on an extraction in which F and VSS are one net.

The sign-off applies keeper_deleted.patch in CI as the fault keeper_deleted, but judges only the hold row with it, so the charge_share figures above are not repeated there.

benches/tests/picks.test runs the pick and figure lines of each deck in ngspice as they stand in the committed files, with every measure of a sequence or copy replaced by a value that the test chooses. Each measure is the worst of its group in at least one run, with unequal values in both orders, and every figure must report it after its conversion. A pick or figure line that the test does not list fails it, so a new figure needs its entry there.
