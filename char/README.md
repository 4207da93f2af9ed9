# Characterisation

The characteriser turns the extracted netlist of each LACE cell into Liberty at the typical (mos_tt, 1.2 V, 25 C) and slow (mos_ss, 1.08 V, 125 C) corners, and writes a Verilog model whose path delays come from the typical Liberty. It is written in Tcl and runs ngspice in batch mode, one thread per process and at most four processes at once, each deck in its own folder under build/char/CORNER/CELL/.

Every deck loads the device models, temperature and start-up file exactly as the sign-off's own re-simulation does, and each transient run repeats its set-up: a straight-ramp input driver placed so that it crosses 50% of VDD at the measured moment, the same settling time and time step, and the same solver options. Delays are taken from 50% of VDD at the input to 50% at the output, and slews from 20% to 80% of the swing, with a slew derate of 1. The Liberty header states these thresholds.

Each path delay of the Verilog model is the middle entry of its cell_rise or cell_fall table, in whole ps (for INV_X1, the entry at 110 ps and 20 fF, and for LHGEN4_X1 the entry at 100 ps and 5 fF). The CLK path of LHGEN4_X1 takes its rise delay from the precharge table and its fall delay from the evaluate table. A data arc of the domino gate has a cell_fall table only, so its path takes that entry for both edges and is placed under the arc's when as an `if` condition. char/tests/verilog.test checks which entry the rise and fall delays take on tables whose entries all differ, for the inverter and for the domino gate (tests/cases/char/clocked.lib), and runs the domino model through an evaluate, a hold and a precharge in Icarus with its path delays.

## Running it

You build both libraries and the Verilog models from the project root:

    make lib verilog

Until a cell has its extracted netlist, you can characterise the schematic netlist instead by giving its folder, for example `make lib CHAR_NETLISTS=build/char/sch`. The checks run with:

    make check-char

This runs the tests (`tclsh tests/all.tcl char/tests`), the kit comparison (`char/kitcheck.tcl`), the fanout-of-4 comparison (`char/fo4.tcl`), the data-pin energy comparison (`char/energycheck.tcl`) and the grid check (`char/gridcheck.tcl`). Each one exits non-zero on any failure. kitcheck holds each figure to its own row of signoff/pending (miss:inv_x1:kit_capacitance, miss:inv_x1:kit_rise_delay and miss:inv_x1:kit_fall_delay), fails on a miss without its row or a row whose figure meets its bound, and prints one MISS line for each figure beyond its bound.

## How a cell is measured

An arc edge with more than one sensitising side state is screened first. Every state runs at the four corners of the grid (the first and last slew at the lightest and heaviest load), and a state goes on to the probe and the grid only if its delay comes within 1% of the slowest state at one of those corners. The slowest state of a domino gate is set by its pull-down stack and the charge on its inner nodes. In a survey of the LHGEN4_X1 schematic netlist at six grid points, the slowest state of each CLK edge was the same at all six. The screen keeps 4 of the 148 states of the LHGEN4_X1 precharge edge and 4 of its evaluate edge at the typical corner, and 5 and 4 at the slow corner. With a 3% margin it kept 28 and 10, and 49 and 9, while the slow corner's tables took one state for each edge at every grid point, so the margin was narrowed to save time. The kept states are saved in build/char/CORNER/CELL/results.tcl, and the grid check runs the same states.

A run then probes every arc at the smallest slew and every load. The settling time after an edge is 2 ns or four delays plus five slews at that load, whichever is longer, which is the time the sign-off allows. The full grid then runs with those settling times. A deck holds at most 100 runs, so that one long arc is shared by the four ngspice processes.

| figure | how it is measured |
|---|---|
| delay and slew | every sensitising side state of the arc, at every slew and load; the table keeps the slowest state at each point, with that state's slew and energy |
| internal energy of an output | energy drawn from VDD over the edge less the standing leakage, and less the load's CV² on a rising output |
| input capacitance | charge delivered by the input source over swing, at a 50 ps slew and the lightest load, averaged over the side states |
| internal energy of an input | supply energy when the input moves and no output switches, at a 50 ps slew and the lightest load, averaged over up to eight side states; a pin that always switches an output has none |
| internal energy of a clock pin | the same, for every side state in which the clock switches no output, each written under its own when |
| leakage | DC power from every source in each input state, with cell_leakage_power the mean |

A dynamic cell starts each evaluate edge from a precharge, because its node would float at the operating point. Data pins may only rise while the precharge condition is false.

The clock pin of a domino gate draws very different energy from one side state to the next. CLK switches no output of LHGEN4_X1 in 108 side states. In 81 of them a CLK rise and fall together take 0.1 to 0.6 fJ at the slow corner, while the other 27, whose data discharge n1 or n2 during evaluate, take 13.5 to 26.3 fJ when the precharge devices recharge them. An average of a few states would match neither, so the clock's energy is given state by state.

The leakage of a dynamic cell is taken in two steps. A transient first brings each input state in by the same approach as a measured edge, with a precharge where the dynamic node is held high, and saves every node voltage at its end. The operating point of each state then starts from those voltages, clamped to the rails, in a deck of its own. Both measures were needed on LHGEN4_X1. When one copy in a shared operating point does not converge at once, ngspice falls back on gmin stepping for the whole deck, and in groups of 8 and of 32 states the keeper of another copy then let Y sit at 0.24 V at the slow corner. At the typical corner, one state that started from a precharged node above VDD settled its keeper at mid-rail. Every output must settle within 10% of the level that the function gives, or the run fails. A static cell has its states in operating points of 32 states, with only its outputs set.

## Cell descriptions

Each cell has a description in char/cells/NAME.tcl. The commands are:

| command | meaning |
|---|---|
| `width MICRONS` | cell width; the area is width times the 5.04 um row height |
| `pin NAME input ?-clock?` | an input; `-clock` marks the precharge clock; a cell has at most 10 inputs |
| `pin NAME output -function EXPR` | an output and its Liberty function |
| `supply NAME power\|ground` | a supply pin, written as a pg_pin |
| `arc FROM TO -sense SENSE ?-edges {rise fall}? ?-when EXPR?` | a timing arc; without `-when` every sensitising side state is measured and the slowest is kept |
| `precharge EXPR` | the condition under which a dynamic node precharges (for example `!CLK`) |
| `physical tap\|filler` | a cell with no logic |
| `slews PS` and `loads FF` | the table indices, 5 to 16 of each |

The INV_X1 grid has 12 slews and 9 loads. Its points were added where the grid check found the largest error between points, which was first the longest slews and then the bend between 35 and 70 ps. Every midpoint now lies within 45% of the 5% or 2 ps bound. The tests in char/tests/gridcheck.test hold the script to that bound with made-up tables: an error of 4.99% or 1.99 ps passes, one of 5.01% or 2.01 ps fails, and a copy of a Liberty with its cell_rise table scaled by 1.06 fails against the original.

INVHS_X1 has the INV_X1 grid, and every midpoint lies within 47% of the bound.

TAP, FILL1 and FILL2 are written with their area and supply pins only. The sign-off does not require them in the Liberty, since its logic and arcs checks pass over a row cell whose only ports are supplies, and signoff/lace.toml gives them a bench and reason. They are listed all the same, so that the place-and-route flow and OpenSTA know their area, and the sign-off then holds their pg_pins to the netlist ports and their area to the LEF.

## Domino gate

LHGEN4_X1 is the footed domino gate of the first stage. Its description gives CLK as the clock and `precharge "!CLK"`, so the Liberty marks CLK with `clock : true`. The CLK arc is negative-unate, with a rising table for the precharge and a falling table for the evaluate, and it keeps the slowest state at each grid point. Each data pin has a falling arc only. Its when holds CLK and every other data pin, so it names exactly one side state, which is the slowest one that makes the pin sensitive. The leakage is given in all 512 input states.

The side states were chosen by running every sensitising state of each data pin at 80 ps and 5 fF at the typical corner, on the extracted netlist of commit a2a675d, and taking the slowest. In each of them a device of another branch is on while its partner is off, so that the inner node of that branch hangs on Y, is charged with it during the precharge and must be discharged with it (for the deepest path, A0 high with B0 low). The table gives the delays of that run.

| pin | side state of the arc | states | slowest (ps) | next (ps) | fastest (ps) |
|---|---|---|---|---|---|
| A0 | B0 A1 !B1 !A2 !B2 !A3 !B3 | 36 | 67.17 | 67.17 | 64.51 |
| B0 | A0 A1 !B1 A2 !B2 A3 !B3 | 36 | 71.54 | 71.52 | 68.54 |
| A1 | A0 !B0 !B1 !A2 B2 A3 B3 | 48 | 82.81 | 81.59 | 64.73 |
| B1 | A0 !B0 !A1 !A2 B2 A3 B3 | 48 | 79.21 | 78.09 | 63.17 |
| A2 | A0 !B0 A1 !B1 B2 A3 !B3 | 24 | 137.25 | 136.09 | 123.92 |
| B2 | A0 !B0 A1 !B1 A2 A3 !B3 | 24 | 141.93 | 140.78 | 115.68 |
| A3 | A0 !B0 A1 !B1 A2 !B2 B3 | 12 | 149.98 | 148.48 | 136.21 |
| B3 | A0 !B0 A1 !B1 A2 !B2 A3 | 12 | 155.16 | 153.81 | 141.83 |

The two slowest states of A0 differ only in A3, whose device is cut off from Y, and the first was taken. If the layout changes, you should repeat this survey before you trust the when conditions.

The grid has 8 slews from 5 to 600 ps and 6 loads from 0.5 to 20 fF, for a dynamic node that drives a few fF of gate and wire up to an INVHS_X1 and its route. Every LHGEN4_X1 midpoint lies within 33% of the bound at both corners. A grid of 10 slews and 8 loads, which doubled the time of characterisation, put every midpoint within 23%.

The sign-off's arcs check compares an output's energy only for a related pin with both a rise and a fall table, which on LHGEN4_X1 is CLK alone. The falling energy of the data arcs is compared by char/energycheck.tcl instead.

## Second simulation

char/fo4.tcl builds a chain of five INV_X1 from the same netlist, each stage driving four copies, and drives it with a real inverter rather than a ramp. The middle stage's delay and output slew are compared with the Liberty interpolated at the measured input slew and at four times the Liberty input capacitance. The bound is 12%. The tests (char/tests/flow.test) check that a Liberty with its rise and fall tables exchanged, or with its delays doubled, fails it. Without ngspice, char/tests/fo4.test passes delay tables 1.11 or 0.89 times the chain's and fails them at 1.13 or 0.87 times, passes slew tables 1.11 times the chain's and fails them at 1.13 times, and fails the script on a missing or garbled Liberty.

| corner | edge | input slew (ps) | load (fF) | delay (ps) | table (ps) | error | slew (ps) | table (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | Y fall | 53.00 | 12.32 | 58.94 | 58.50 | -0.7% | 47.39 | 43.23 | -8.8% |
| typ_1p20V_25C | Y rise | 46.42 | 12.32 | 58.08 | 62.80 | +8.1% | 54.74 | 57.03 | +4.2% |
| slow_1p08V_125C | Y fall | 78.71 | 11.84 | 93.68 | 92.43 | -1.3% | 73.89 | 68.78 | -6.9% |
| slow_1p08V_125C | Y rise | 72.32 | 11.84 | 91.92 | 97.85 | +6.4% | 81.36 | 85.24 | +4.8% |

These figures are from the extracted INV_X1 as redrawn under M1.e, in the CI run of commit fc8656c. The systematic part of the error comes from the inverter-shaped input edge and from the Miller charge of the fanout, which a ramp-driven table with a single pin capacitance does not model.

char/energycheck.tcl compares the fall_power of B3 to Y, the slowest data arc, at the middle grid point (100 ps, 5 fF) with a separate ngspice run. Its deck holds two copies of LHGEN4_X1, each on its own VDD source, set to the side state of the arc's when. Both precharge and then evaluate, and B3 rises in one copy only. The energy is VDD times the difference between the charges that the two sources deliver from 0.5 ns before the B3 edge to the end, so the leakage and the clock edge cancel. The run uses a tighter reltol (1e-4) and a 2 ps time step, and it fails unless Y of the moved copy falls below 10% of VDD and Y of the other copy stays above 90%. The bound is 5%. In the typical Liberty the nearer of the two CLK energies at this point is the evaluate fall, 4.16 fJ, which is 45% below the B3 entry in the table below. The data arcs lie closer, so a B3 table copied from A3, A2 or B2 (0.5% to 4.6% below) would pass. Without ngspice, char/tests/energycheck.test passes a table 4.9% above or below the simulated energy and fails one 5.1% away, and fails a table twice the simulated energy, an energy given under rise_power alone, a when that leaves pins open, twin outputs that both stay high or both fall, and a missing or garbled Liberty.

| corner | slew (ps) | load (fF) | Liberty (fJ) | ngspice (fJ) | error |
|---|---|---|---|---|---|
| typ_1p20V_25C | 100 | 5 | 7.545 | 7.563 | -0.2% |
| slow_1p08V_125C | 100 | 5 | 6.403 | 6.411 | -0.1% |

These figures are from the CI run of commit 8c97c88.

## Run time

Characterising INV_X1, INVHS_X1, LHGEN4_X1, TAP, FILL1 and FILL2 at both corners took 346 s in the CI run of commit fc8656c on the 8-core machine with four ngspice processes, in 1137 decks, of which 1024 are the single-state leakage decks of LHGEN4_X1. The typical corner ran 568 decks and 640 s of ngspice time, about 160 s on the four processes, and the slow corner 569 decks and 626 s, about 156 s. Each run writes its time, split by corner in this way, to build/char/runtime.txt.
