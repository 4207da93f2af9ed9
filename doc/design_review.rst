=============
Design review
=============

This page holds the design review of the LACE architecture. Its findings keep
the numbers of Design review of the LACE architecture and follow its four
parts. Each row gives the failing case with the figures behind it, the fix that
the plan took and the test or sign-off run that covers it. A row states the
plan as it stands today, so where a later finding changed a fix, the row gives
the later form and names that finding.

Today the project contains the row template with TAP, FILL1 and FILL2, the
cells INV_X1, INVHS_X1 and LHGEN4_X1, the characteriser, stage 1 of the
16-bit adder routed with its Icarus check, the wide-metal check and the
sign-off in CI, the logical-effort study of the kit's inv_1, nand2_1 and
nor2_1, and the sizing script with its committed table (sizing/README.md).
The charge-sharing, hold, contention and evaluate benches (benches/README.md)
run on LHGEN4_X1 with its loads in the adder, and the charge-sharing bench
runs the worst sequences of the project's own search (benches/search.md). The
cell passes every row but evaluate, which it misses at the slow corner once
the bench carries the four-bit hop and times q4. So where a row below names a
``lace:spec`` entry of those benches, that entry now holds the cells that are
not drawn yet and the evaluate row of LHGEN4_X1. The keeper faults of
LHGEN4_X1 are planted and caught: keeper_deleted by the hold row and
keeper_halved_lhgen4 by the recovery row of the charge-sharing bench. Where the covering part is not built yet, the row names the entry of the
pending list that holds it until the part is built and passes. When you build
or change a part, look it up here to see which finding it answers and which
check must pass before you drop its pending entry.

Findings of the design review
=============================

Findings 1 to 12 came from the first reading of the plan, before any cell was
designed. The figures quoted with them come from the plan and from probes on
the build machine.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The operand pins below bit 0 of LHGEN4 at bits 0 to 2 need 12
       constant zeros, but TIELO is not a central cell. OpenROAD turns a
       1'b0 into a ground net and detailed routing stops (DRT-0305), so the
       central block cannot route.
     - high
     - These pins take a(0) and b(0), which gives the exact terms (g(0) at
       bit 0, g(1) + g(0) at bit 1 and H(2:0) at bit 2). TIELO feeds only
       LSUM_X1.
     - The exhaustive Icarus check of the central block and of the 8-bit
       adder, and the routed check on the central block. Not built yet, held
       by ``plan:block:central`` and ``plan:block:adder8``.
   * - 2
     - A routed row with unfilled one-site gaps cuts a 0.48 µm notch, 2.1 µm
       deep, into the shared NWell (NW.b asks for 0.62 µm) and can leave an
       NWell island without a tie (LU.a).
     - high
     - TAP, FILL1 and FILL2 belong to the row template and are drawn with it
       in the first issue. Every block is filled with FILL1 and FILL2 after
       routing.
     - The sign-off routed check (kit DRC and LVS on the routed INV_X1
       chain) in CI.
   * - 3
     - The sign-off routed check needs a routed block as soon as any row
       cell exists. The plan routed its first block in step 3, so the first
       two issues would have failed under the locked limits.
     - high
     - Every issue that adds a row cell also routes a block of all row cells
       built so far, starting with a chain of INV_X1.
     - The sign-off routed check (kit DRC and LVS on the routed INV_X1
       chain) in CI. Later blocks are held by ``plan:block:central`` and
       ``plan:block:adder16``.
   * - 4
     - The CI budget was set against 120 minutes and left out the
       utilisation search (five to seven place-and-route runs per block) and
       the slower two-core machine. On two cores the estimate came to 76 to
       159 minutes against the 60 minutes allowed.
     - high
     - CI must end within 60 minutes on two cores, which is about 20 minutes
       on eight. The utilisation search is a study outside CI, and CI routes
       each block once at a committed utilisation. Each landing records its
       step times.
     - The step times that the CI script prints, kept in the Step times
       section of the README with the run that measured them.
   * - 5
     - Sized to the drive of the kit inverter, the X1 stacks need 3.7 µm
       devices. LHGEN4 grows to 24 sites (58 µm² against 48.95) and LTGEN4 to
       about 20 (48 µm² against 39.92). Shrunk to 0.15 to 0.40 µm with a
       minimum keeper, the stack does not evaluate at the slow corner (the
       node stays at 0.75 to 0.92 V).
     - high
     - A device costs no area while it fits in one finger of its band, so
       stacks use single fingers and extra columns are spent only where
       logical effort asks for them. The sizing script works to the evaluate
       budget, which puts the stacks at about 1.2 to 1.7 µm and never below
       0.74 µm (finding 13). The evaluate bench bounds the delay with the
       keeper in place.
     - The evaluate spec rows at every corner and the area goals of
       LHGEN4_X1 and LTGEN4_X1. LHGEN4_X1 is drawn in 16 sites
       (38.71 µm² against the goal's 48.95 µm²) and meets its area goal.
       The evaluate bench and LTGEN4_X1 are not built yet, held by
       ``lace:spec:evaluate_*``, ``lace:goals:LTGEN4_X1.area_um2`` and
       ``plan:cell:LTGEN4_X1``. The committed sizing table holds the stacks at
       1.65 µm (LHGEN4_X1 and LTGEN4_X1) and 1.71 µm (DAO21_X2) in one
       finger, and the size tests hold every schematic to it.
   * - 6
     - With the least-width keeper (0.15/0.13 µm) the charge-sharing bench
       cannot tell a keeper from none (output peak 0.9% against 1.0% of VDD
       at the slow corner). Halving it gives a 0.075 µm device that the model
       does not allow, so the halved-keeper fault would always go uncaught.
     - high
     - Keepers are at least 0.30 µm wide and are weakened by their length,
       so every keeper and its half are legal devices. The charge-sharing
       bench also reports the recovery time of the node, held within the
       1 ns evaluate phase. No recovery limit separates every keeper from its
       half (0.30/0.26 µm recovered in 899 ps while its half latched low, and
       0.15/0.13 µm recovered in 751 ps). A halved keeper that a conforming
       cell does not catch is therefore listed as a miss, and the design is
       not weakened to catch it.
     - The faults keeper_halved_lhgen4 and keeper_halved_dao21 against the
       charge-sharing recovery rows of LHGEN4_X1 and DAO21_X2 (finding 19).
       keeper_halved_lhgen4 is planted and caught, since the bench runs the
       searched sequences (finding 30). keeper_halved_dao21 is not built
       yet, held by ``plan:fault:keeper_halved`` and
       ``lace:spec:charge_share_DAO21_*``.
   * - 7
     - Vertical Metal2 power straps cover the only pin-access layer. A cell
       placed under one loses its pin access (DRT-0073) and the net stays
       open.
     - medium
     - Metal1 followpins are joined to TopMetal1 straps, as in the kit's
       platform, and Metal2 is left to the router.
     - The sign-off routed check (kit DRC and LVS on the routed INV_X1
       chain) in CI.
   * - 8
     - INV_X4 was placed only where sizing asks for it, and the h4 nets carry
       two or three loads rather than four. The adder could come out without
       INV_X4 and fail both the routed check and the rule that it uses every
       cell. A larger first-stage inverter also loads its dynamic node and
       slows the stack (0.40 to 0.60 ns at the slow corner in a probe).
     - medium
     - The generator refuses to write an adder that leaves out a cell, and
       the load counts in the plan were corrected. INV_X4 drives the
       eight-bit wires of bits 0 to 3 as copies of h4(0..3), so every adder
       holds four of them (finding 24). The static half of stage 1 is
       INVHS_X1, and its load on the dynamic node counts in the stage-1
       evaluate row (finding 25).
     - A test of the generator and the routed check on the 16-bit adder. The
       generator refuses a block that leaves out a row cell, and stage 1 is
       routed with INVHS_X1. The 16-bit adder is not built yet, held by
       ``plan:block:adder16`` and ``plan:cell:INV_X4``.
   * - 9
     - Each step of the order of work was three to five times the size of a
       three-hour issue (step 1 alone about 12 to 15 hours).
     - medium
     - The order of work is cut into steps of one deliverable each, about
       three hours with its flow runs. It has ten steps today.
     - Each issue lands green on its own.
   * - 10
     - At one contacted column per site the 16-bit adder needs about 992
       sites, near 150 µm² of cells per bit against 95.4 µm² for the static
       reference. LHGEN4 and LSUM make up half of that.
     - high
     - The plan states the expected figure and gives each cell a site budget
       in its issue. LSUM_X1 is a late-select cell whose pass-gate select
       keeps it within its budget. The area goal stands, and a miss is
       listed.
     - The area report beside the Kogge-Stone reference, from the same run.
       Not built yet, held by ``plan:report:area_per_bit``,
       ``plan:block:reference`` and ``plan:cell:LSUM_X1``.
   * - 11
     - Datasheets need bench figures that exist only after the sign-off run,
       which empties its folder when it starts, so ``make`` on a clean
       checkout cannot build them.
     - low
     - Datasheets are built after the sign-off run from its JSON report and
       name that run. They are not among the rebuilt views.
     - A test that each datasheet names its run and its Liberty. Not built
       yet, held by ``plan:view:datasheets``.
   * - 12
     - A hold bench that raises its inputs after CLK rises shares charge
       first, and the node starts the hold only 0.7% of VDD above its 90%
       limit.
     - medium
     - The hold bench sets its inputs while CLK is low. The same sequence
       hides charge sharing in every footed cell (finding 14), so the
       charge-sharing bench raises its inputs after CLK instead.
     - The hold bench. Not built yet, held by ``lace:spec:hold_*``.

Two proposals were not taken up at the time. A high-skew first-stage inverter
as a new cell was left to the sizing study (finding 8), and finding 25 later
added it to the library as INVHS_X1. TIELO stays out of the first step because
finding 1 removes the need for it. One doubt is still open. The port names of
the extracted netlist come from the labels of the layout, so a layout that
exchanges A0 and A3 of LHGEN4_X1 might fail LVS and still pass the logic check.
The faults a_swap_lvs and a_swap_logic settled it in the sign-off run: LVS
finds the two devices wired differently, and the logic check finds 99 of 563
steps that differ from the model, because the extracted ports keep the
schematic's order.

Findings of the second review
=============================

Findings 13 to 15 came from a later reading of the plan and the specification,
before any dynamic cell existed. Each was worked through with a probe on the
build machine (mos_ss, 1.08 V, 125 C unless named, with schematic dynamic
gates, only INV_X1 extracted and lumped wires), and the plan was changed.
Findings 16 and 17 came from the same probe and from the first landing. The
three miss entries of the pending list belong to findings 13, 14 and 15.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 13
     - The evaluate rows (600 ps for stage 1 and 400 ps for stage 2) filled
       the 1 ns evaluate phase before LSUM_X1, and nothing timed the whole
       adder. In the probe the path from the CLK pin to s(15) took 1.2 to
       1.8 ns at the slow corner for every sizing tried, and 0.56 ns of that
       was the clock tree and a sum built from a kit-style OAI21 and XNOR2.
     - high
     - The plan budgets the whole path (LACE architecture, The adder).
       Evaluate gets 1 ns from the mean arrival of CLK at the stage-1 clock
       pins, as port budgets count, and the clock tree is bounded at 300 ps
       on its own. The stage rows became 480 ps for stage 1 and 280 ps for
       DAO21_X2 from its last input (finding 23). Stacks are about 1.2 to
       1.7 µm, the static halves are high-skew and LSUM_X1 is a late-select
       cell. The rows adder_evaluate, adder_clock_latency and adder_precharge
       time the routed adder with OpenSTA and extracted wires at every
       corner, with an ngspice comparison (finding 21).
     - The evaluate and adder spec rows, and a listed miss while the adder
       misses 1 ns. Not built yet, held by ``lace:spec:evaluate_*``,
       ``lace:spec:adder_*``, ``plan:check:adder_timing`` and
       ``miss:review:evaluate_path_budget``.
   * - 14
     - The DAO21_X2 charge-sharing bench changed inputs only while CLK was
       low, so the precharge device refilled the inner node and the rows
       could not fail. The same holds for every footed cell. In the probe the
       node of LHGEN4 stayed above 96.5% of VDD with every keeper tried,
       while it latched low when A1 rose 100 ps after CLK. The sequence of
       finding 12 had left every charge-sharing row without effect.
     - high
     - Inputs keep a monotonic rule. They fall only while CLK is low and may
       rise at any time. The charge-sharing bench raises the upper inputs
       after CLK, at the earliest and the latest arrival of the cell's window
       (finding 19), with the inner nodes discharged and no path to ground.
       DAO21_X2 runs once with INV_X1 and once with AOI21HS_X1 as its static
       half. The hold bench keeps its inputs set in precharge.
     - The charge-sharing rows and the keeper_halved faults. Not built yet,
       held by ``lace:spec:charge_share_*``, ``plan:fault:keeper_halved``,
       ``plan:cell:DAO21_X2`` and
       ``miss:review:dao21_charge_share_sequence``.
   * - 15
     - yn(i-8) crosses eight bits to AOI21HS_X1 as a bare dynamic net beside
       other routed nets, and no bench or check had coupling. In the probe a
       10 fF node with a 0.30/0.13 µm keeper dipped to 75% of VDD under 4 fF
       from a falling neighbour, while the static output stayed at 0.4%. With
       16 fF the output reached 14% of VDD, and with 24 fF the node latched
       low.
     - medium
     - Dynamic nets are routed with a non-default rule of double spacing,
       and the charge-sharing bench applies 4 fF of coupling from a falling
       neighbour at the worst moment. The routed adder was first held to
       4 fF on every dynamic net, and finding 27 replaced that limit with the
       dynamic_noise row.
     - The charge-sharing rows and the dynamic_noise row. Not built yet,
       held by ``lace:spec:charge_share_*``, ``lace:spec:dynamic_noise``,
       ``plan:check:dynamic_noise`` and
       ``miss:review:dynamic_net_coupling``.
   * - 16
     - Under the monotonic sequence the stacks that the timing budget needs
       fail charge sharing on a keeper alone. Stacks of 1.5 µm with a
       0.30/0.13 µm keeper peaked at 14 to 26% of VDD, and with a high-skew
       static half the node latched low. The isolated inner nodes also start
       about 0.2 V below ground after B2 and CLK fall in precharge.
     - high
     - The plan names inner-node precharge, in the free PMOS columns of
       LHGEN4_X1 and LTGEN4_X1, and the length of the keeper as the levers
       of the cell designer, judged on the extracted netlist. Finding 23
       showed that inner-node precharge is the lever that works. A halved
       keeper that a conforming cell does not catch is listed as a miss.
     - The charge-sharing and evaluate rows. LHGEN4_X1 is drawn with both
       inner nodes of its longest stack precharged. The benches are not
       built yet, held by ``lace:spec:charge_share_*``,
       ``lace:spec:evaluate_*`` and ``plan:cell:LTGEN4_X1``.
   * - 17
     - The input pin of INV_X1 (0.585 µm wide) runs 1.35 µm beside its
       output strap at 0.18 µm, under M1.e (0.22 µm beside a line wider than
       0.3 µm). The kit's KLayout deck checks M1.e with a shielded separation
       of Metal1 against its own wide part and passes it. The unshielded
       form flags it and none of the kit's 84 cells.
     - high
     - The template states M1.e, and INV_X1 is redrawn under it in the
       repair step of the order of work. A 'tool:' row for M1.e and Mn.e
       stands on the locked list, and the project's own unshielded check runs
       on every cell and routed block until the kit's deck is mended.
     - The wide-metal check (drc/wide_space.py, ``make check-wide``) and
       its tests, on every cell with its side margin and on the routed
       block. INV_X1 was redrawn with a 0.30 µm square input pin and a
       0.21 µm output strap and passes it. The fault of the kit's deck
       stands as ``kit:drc:M1.e`` and ``kit:drc:Mn.e``. The check showed
       that the deck misses only a pair of two wide lines, because each
       wide line's own edge shields it. A narrow line beside a wide one is
       caught by the deck as well.

Findings from the changed plan
==============================

Findings 18 to 22 came from a reading of the changed plan, findings 13 to 17
and the locked limits, which looked for faults between the parts, at the
limits and against the budgets. Each was checked against the kit's files and
the plan, and the plan was changed. Finding 23 came later, from a probe of the
design space of LHGEN4_X1 at the slow corner, and changed the budget again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 18
     - The OpenRCX rules of the flow scripts' platform give coupling within
       a layer only at the least spacing (Metal2 has 0.118 fF/µm at 0.21 µm
       and none from 0.42 µm). A double-spaced dynamic net then reads about
       0 fF in the SPEF and a coupling limit cannot fail, while eight yn'
       nets side by side over about 35 µm can couple about 4.7 fF.
     - high
     - Timing and coupling come from OpenRCX with the kit's own rule files
       (nominal for the typical corner, max for the slow one), which keep
       coupling at every spacing (Metal2 has 0.21 fF/µm at 0.42 µm). The
       platform's rule file is not used. Every dynamic net is simulated with
       its extracted cells (spec row dynamic_noise, finding 27), and the
       two-wire test must report more than zero coupling (finding 28).
     - The dynamic_noise row and the two-wire extraction test. Not built
       yet, held by ``lace:spec:dynamic_noise`` and
       ``plan:check:dynamic_noise``.
   * - 19
     - The operands settle about 230 ps before the stage-1 clock pins rise.
       Read as the latest arrival that the adder gives them, the late input
       refills the inner nodes of LHGEN4 and both of its charge-sharing rows
       pass for any keeper. Read as any time, a rise 900 ps after CLK fails
       recovery for every design.
     - high
     - Each dynamic cell has a stated arrival window, 0 to 100 ps after its
       clock pin for a first-stage cell and the earliest to the latest
       stage-1 output for DAO21_X2. The charge-sharing bench runs at both
       ends of the window. The halved keeper is also planted in DAO21_X2.
     - The charge-sharing rows and the faults keeper_halved_lhgen4 and
       keeper_halved_dao21. LHGEN4_X1 runs at both ends of its window and
       its fault is caught. DAO21_X2 is not built yet, held by
       ``lace:spec:charge_share_DAO21_*`` and ``plan:fault:keeper_halved``.
   * - 20
     - s(16) passed LSUM_X1 and then BUF_X2, outside the 1 ns budget. With
       every row met exactly it arrived at 1004 to 1051 ps (a kit buf_2 at
       the slow corner takes 84 to 131 ps).
     - medium
     - LSUM_X1 drives s(16) like every other sum bit. BUF_X2 buffers a(0)
       and b(0) instead, which load about ten pins each through the
       self-ties and settle in slack.
     - The adder_evaluate row. Not built yet, held by
       ``lace:spec:adder_*``, ``plan:check:adder_timing`` and
       ``plan:cell:BUF_X2``.
   * - 21
     - Only CLK to s(15) was to be compared with ngspice, within 10% of
       about 1 ns, which is more than one FO4. Clock latency and precharge
       time had no comparison, so a precharge figure read from the wrong edge
       would pass.
     - medium
     - The timing bench simulates three paths in ngspice at every corner
       (CLK to every stage-1 clock pin, CLK to s(15), and the falling CLK to
       the slowest static half). The arrival at every net of those paths
       agrees with OpenSTA within 10% or 5 ps.
     - The comparison test of the timing check. Not written yet, held by
       ``plan:check:adder_timing``.
   * - 22
     - The M1.e stand-in ran only on single cells and routed blocks. Two
       cells that pass alone, each with a wide pin or a strap 0.09 µm from
       the shared side over 1.5 µm, meet at 0.18 µm in the abutment array,
       which the kit's deck also passes.
     - medium
     - Every cell keeps 0.11 µm between its left and right sides and any
       Metal1 that runs more than 1 µm along them, and the stand-in check
       holds each cell to that margin.
     - The tests of the wide-metal check. Not written yet, held by
       ``plan:check:wide_metal_spacing``.
   * - 23
     - Of 54 designs of LHGEN4_X1 at the slow corner, none met the 420 ps row
       with 15 fF of wire on Y and the clock tree's own edge (144 to
       197 ps). The best took 567 ps and latched under charge sharing, and
       the best that passed charge sharing took 590 ps. Every design without
       inner-node precharge latched low under the monotonic sequence with
       4 fF of coupling.
     - high
     - The stage-1 row takes the local load only (the static half,
       NAND2HS_X1 at bits 4 to 11 and the local wire), and the long wires of
       bits 0 to 3 left the stage-1 nodes (finding 24). The budget became
       480 ps for stage 1, 280 ps for stage 2, 160 ps for the sum and 80 ps
       for wires and margin. The clock tree must deliver at most 100 ps of
       slew (spec row adder_clock_slew), and every bench drives CLK with that
       ramp. Inner-node precharge is the lever that works (a peak of 0.1 to
       0.3% of VDD for 23 to 55 ps of evaluate), and the best such design
       took 477 ps with the local load.
     - The evaluate, charge-sharing and adder rows. Not built yet, held by
       ``lace:spec:evaluate_*``, ``lace:spec:charge_share_*`` and
       ``lace:spec:adder_*``.

Findings on the budget and the work orders
==========================================

Findings 24 to 28 came from a reading of the plan after finding 23, the locked
files and the first three work orders on LHGEN4_X1, with cases worked through
on the kit's slow Liberty, LEF, Magic and OpenRCX files. The plan and the work
orders were changed before the orders were filed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 24
     - The wires of hn4(0..3) were taken off the stage-1 row because their
       signal has slack, but their load sits on the critical path. The wire
       slows hn4(3), and h4(3) feeds yn(7), the AOI21HS of bit 15 and s(16).
       It cost 75 to 95 ps, so a path that meets every row took 995 ps or
       more before other wires and clock skew.
     - high
     - The eight-bit wires of bits 0 to 3 are driven by INV_X4 copies of
       h4(0..3), a static signal with a stage of slack, so no stage-1 node
       carries them. This also gives INV_X4 its place in the adder.
     - The evaluate_LHGEN4 row (local load) and the adder_evaluate row. Not
       built yet, held by ``lace:spec:evaluate_*``, ``lace:spec:adder_*``
       and ``plan:cell:INV_X4``.
   * - 25
     - The 477 ps design used a high-skew static half (PMOS 2.24 µm) that
       the library did not have. INV_X1 takes about 145 ps into the h4 load
       against about 100 ps, which brings stage 1 to about 515 ps, and INV_X4
       in its place loads the dynamic node by about 7 fF more (about
       490 ps).
     - high
     - The library gains INVHS_X1, the high-skew static half of stage 1,
       drawn together with LHGEN4_X1.
     - The evaluate_LHGEN4 row, and INVHS_X1 through the sign-off.
       INVHS_X1 is drawn in 4 sites and passes the sign-off's drawn and
       model checks. The evaluate bench is not written yet, held by
       ``lace:spec:evaluate_*``.
   * - 26
     - CKBUF_X4 leaves of 16 stage-1 pins give 141 to 170 ps of slew with
       their wire. Leaves of 8 pins meet the 100 ps slew but bring the
       latency to about 318 ps, against 300 ps.
     - medium
     - The stage-1 pins hang on CKBUF_X8 leaves of about 12 pins (about
       81 ps of slew and 290 ps of latency by the kit's tables), and CKBUF_X4
       serves the stage-2 pins. The sizing study sizes the tree before the
       clock cells are drawn.
     - The adder_clock_slew and adder_clock_latency rows. Not built yet,
       held by ``lace:spec:adder_*``, ``plan:cell:CKBUF_X8`` and
       ``plan:cell:CKBUF_X4``. The committed sizing report gives a tree of four
       CKBUF_X8 leaves for the stage-1 pins and three CKBUF_X4 leaves for the
       stage-2 pins, at 316 ps of latency by its model, held by
       ``miss:review:evaluate_path_budget``.
   * - 27
     - Double spacing cannot meet a 4 fF coupling limit on dynamic nets. Two
       neighbours at 0.64 µm over 30 µm give about 8.5 fF from the max rule
       file, and even half of that is 4.2 fF. The limit also judged
       capacitance rather than the noise it causes on a node whose own
       capacitance grows with the same wire.
     - high
     - The block row judges noise. Every dynamic net is simulated with its
       extracted cells, wire and coupling while its cell runs its worst
       charge-sharing sequence and its neighbours fall (spec row
       dynamic_noise, 10% of VDD). The cells keep their 4 fF qualification
       in the charge-sharing bench. The wires of bits 0 to 3 are static
       (finding 24), so yn(4) to yn(7) are the only long dynamic nets.
     - The dynamic_noise row. Not built yet, held by
       ``lace:spec:dynamic_noise`` and ``plan:check:dynamic_noise``.
   * - 28
     - The kit's magic-derived rule files hold exactly twice Magic's own
       sidewall coupling (Metal2 at 0.21 µm has 0.460 fF/µm against 0.232),
       so a comparison with Magic either fails at every landing or agrees by
       construction. The factor of about four against the other rule file is
       never tested.
     - medium
     - A test extracts two parallel Metal2 wires, 50 µm long and 0.42 µm
       apart, with OpenRCX and with Magic, compares both with the value that
       each rule file gives, and states the factor. The noise check uses the
       max file in any case, since it errs high.
     - The two-wire extraction test. Not written yet, held by
       ``plan:check:dynamic_noise``.

Three faults in the work orders were mended before filing. The load of
LHGEN4_X1 left out NAND2HS_X1 at bits 4 to 11, each keeper fault named two rows
where a fault entry names one, and the LHGEN4_X1 order started from a
high-skew design with INV_X1 as its static half.

Findings after the first dynamic cell
=====================================

Findings 29 to 33 came once LHGEN4_X1 was drawn, extracted and benched. Its
figures were checked again with decks written apart from the project's, a
search of charge-sharing sequences was run on the extracted cell, and two
probes at the slow corner tried the cells that come next against their rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 29
     - The stage-1 benches loaded h4 with two NMOS gates for each DAO21_X2
       input and no wire, while each input is one gate and h4 carries about
       6 fF of wire and the four-bit hop. The worst real load of h4 is at
       bit 3. On the extracted LHGEN4_X1 at the slow corner the bench gave
       468 ps, the bits 8 to 11 load 466 ps and the bit 3 load 473 ps, all
       without the hop.
     - high
     - Every stage-1 bench carries the bit 3 and the bits 8 to 11 loads side
       by side, with the hop and with q4 timed as a static-half output, and
       reports the worst. Each input of a cell not drawn yet is the gates of
       the sizing table on that pin.
     - The evaluate, charge_share, hold and contention benches with
       benches/loads.sp, and the test that holds that file to the table
       (benches/README.md). The evaluate row now misses at the slow corner
       and is held by ``lace:spec:evaluate_LHGEN4`` with the figure of each
       copy, for the sizing pass.
   * - 30
     - The charge-sharing neighbour fell at the moment the late inputs rose,
       which lifted the node and hid most of its own dip, so the bench left
       Y above 90% of VDD. A search with the neighbour placed where the
       sequence alone leaves Y lowest took Y to about 83% and the recovery
       to about 730 ps at slow, and past 1000 ps with the keeper halved.
     - high
     - A search of the project's own, outside CI with a fixed seed and
       count, finds each cell's worst sequences, and the bench runs them
       with the neighbour at the moment where the sequence alone leaves Y
       lowest within the first 400 ps of evaluate.
     - The charge-sharing search (benches/search.md) and the sequences it
       put into the charge_share bench. At the slow corner they take Y to
       81.0% of VDD and the recovery to 788 ps on the drawn cell, and to
       1176 ps with the keeper halved, so the fault keeper_halved_lhgen4 is
       caught by the charge_share_LHGEN4_recovery row.
   * - 31
     - The first sizing table's DAO21_X2 and AOI21HS_X1 took 355 ps for
       stage 2 on a 60 µm yn wire, against 280. The slowest input of
       DAO21_X2 was A2, and the recovery after charge sharing came 885 ps
       after CLK.
     - high
     - DAO21_X2 precharges its A1-A2 node and may give A2 and the foot two
       fingers, and AOI21HS_X1 puts B next to VDD. The evaluate_DAO21 row
       counts from whichever input is slowest last and ends at the
       AOI21HS_X1 of bit i+8.
     - The evaluate_DAO21 and charge_share_DAO21 rows and the fault
       keeper_halved_dao21. Not built yet, held by
       ``lace:spec:evaluate_DAO21``, ``lace:spec:charge_share_DAO21_*``,
       ``plan:cell:DAO21_X2`` and ``plan:fault:keeper_halved``.
   * - 32
     - The first sizing table's LSUM_X1 took 247 ps when S falls, against
       160, because its select needs an inverted H that the model left off
       the path.
     - high
     - LSUM_X1 forms G = !(H & (AP | BP)) with an OAI21 and selects with a
       pass gate and a tristate inverter, so H needs no inverter.
     - The sum stage of the sizing model and the adder_evaluate row. Not
       built yet, held by ``plan:cell:LSUM_X1``, ``lace:spec:adder_*`` and
       ``miss:review:evaluate_path_budget``.
   * - 33
     - The sizing model put 83 ps in INVHS_X1 where ngspice gave 190, and
       missed stage 2 and the sum by 75 and 87 ps.
     - medium
     - The model gains an input-slope term and the new topologies, and every
       stage of the critical path is held within its 30% bound before its
       table is used for a new cell.
     - The stage check of the sizing model. Held by
       ``miss:sizing:stage_model:INVHS_X1``.

The same reading of the landed code found faults in the project's own checks
rather than in the plan. Each is repaired, and each repair has a case that
fails without it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Repair and its cases
   * - One listed row excused every miss of the kit check and of the stage
       check.
     - Each figure has its own row, and lace::reconcile fails unless the
       misses are exactly the listed rows (char/tests/open.test,
       kit-script-other-misses in char/tests/kit.test, stage-other-miss and
       stage-old-key in sizing/tests/stagecheck.test).
   * - The wide-metal check passed a cell with no Metal1.
     - A checked cell without a Metal1 shape fails (gds-no-metal,
       gds-pins-only, gds-empty-cell, gds-all-empty and gds-block-no-cells
       in drc/tests/wide.test).
   * - Four tests passed on any error, a crash included.
     - Each matches its message (kit-missing and kit-garbled in
       char/tests/kit.test, size-stage-bad in sizing/tests/size.test).
   * - The block simulation was bounded by ten minutes of wall time, and its
       output check took any ``tb:`` line and any failed count beside one
       mismatch line.
     - A watchdog ends the run by simulated time, every line must be of a
       form that the testbench prints, and the failed count must equal the
       vectors that the mismatch lines name (simulate-timeout,
       simulate-unknown-tb, simulate-failed-over and simulate-failed-under in
       block/tests/simulate.test).

Findings on the plan after the first dynamic cell
=================================================

Findings 34 to 38 came from a reading of the plan with findings 29 to 33,
the locked files and the project as it stood, with short decks on the
extracted LHGEN4_X1 at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 34
     - The characterised clock pins are heavier than the 3.6 fF of the
       first tree estimate (LHGEN4_X1 5.4 fF at slow, DAO21_X2 about 6 fF
       with a two-finger foot). With a buffer in front of the leaves the
       latency came to 326 to 342 ps and the stage-2 leaves to 103 to 111 ps
       of slew, against 300 and 100.
     - high
     - The sizing study sizes the tree from the characterised pin loads, and
       the CLK port may drive the leaves directly with its load stated.
     - The adder_clock_latency and adder_clock_slew rows. Not built yet,
       held by ``lace:spec:adder_*``, ``plan:cell:CKBUF_X8`` and
       ``plan:cell:CKBUF_X4``.
   * - 35
     - h4 also crosses four bits to the A2 input of yn(i+4), 9 to 18 fF that
       no bench carried, which brings stage 1 to 487 to 513 ps.
     - high
     - The stage-1 loads carry the hop at 9 fF, half the eight-bit yn wire,
       until the routed adder gives its own.
     - The stage-1 benches with benches/loads.sp. With the hop the drawn
       cell gives 498.0 ps at bit 3 at slow, held by
       ``lace:spec:evaluate_LHGEN4`` for the sizing pass.
   * - 36
     - q4 = NAND2HS_X1(hn4, tn4) drives xn(j+4) across the same hop and is
       the last stage-1 output, but no row timed it and the window of
       DAO21_X2 ended at 480 ps.
     - medium
     - q4 is a stage-1 output timed under the stage-1 rows, and the window
       of DAO21_X2 runs to the latest stage-1 output.
     - The stage-1 benches time q4 as a static-half output (530.1 ps at
       slow, held by ``lace:spec:evaluate_LHGEN4``). The window of DAO21_X2
       is not built yet, held by ``lace:spec:charge_share_DAO21_*``.
   * - 37
     - The sum is a static function of the operands, so an operand that
       changes when the CLK pin falls reaches s before the capture at the
       falling clock pins, and nothing held the operands.
     - high
     - The ports hold their operands until 300 ps after the falling CLK
       pin, and the timing check reports the earliest change of s against
       the latest capture.
     - The hold figure of the timing bench. Not built yet, held by
       ``plan:check:adder_timing``.
   * - 38
     - LTGEN4_X1 was ordered before the second pass of the sizing model, so
       it would be drawn from a table that the model's own 30% rule does
       not trust.
     - medium
     - The second pass comes first in the order of work.
     - The order of work. LTGEN4_X1 is held by ``plan:cell:LTGEN4_X1``.

Findings on the stage-1 and stage-2 path budget
===============================================

Findings 39 to 43 came from a reading of the plan once it gained a bound of
760 ps for stages 1 and 2 together, beside a probe that ran the q4 and h4
paths from CLK through the redesigned stage-2 pair on the committed LHGEN4_X1
(schematic stage 2, 9 fF hop, slow corner).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 39
     - q4 took 530 ps while its local stage 2 left the q4 path at 734 ps,
       but evaluate_LHGEN4 takes the slowest stage-1 output against 480 ps,
       so path slack cannot excuse the stage row.
     - high
     - Every stage meets its own row, and the 760 ps pair is checked beside
       the rows, never in their place. The NAND2HS_X1 size and the stage-1
       redesign are chosen so that q4 meets 480 ps on its own.
     - The evaluate_LHGEN4 row with its q4 figure (530.1 ps at slow), held
       by ``lace:spec:evaluate_LHGEN4``. The path check of the sizing pass
       is not built yet, held by ``miss:review:evaluate_path_budget``.
   * - 40
     - The probe's h4 deck put NAND2HS_X1 on hn4 ahead of the long wire on
       the stack pin, which no bit of the adder has, and rejected the
       larger NAND2HS_X1 on that ground.
     - high
     - The paths are stated by bit range. Only the B inputs h4(4..7) share
       hn4 with q4, so the larger NAND2HS_X1 matters only there.
     - The path table of the sizing pass by bit range. Not built yet, held
       by ``miss:review:evaluate_path_budget``.
   * - 41
     - The hop was sized at 0.29 fF/µm, the rate of the spaced dynamic yn
       wire, while h4 and q4 are static nets at default spacing (0.60
       fF/µm), and the h4 path has slack for about 10.7 fF.
     - high
     - The hop stays within 10 fF. The routed adder reports every hop's
       extracted capacitance at slow against 10 fF and gives h4 and q4 the
       dynamic nets' spacing where that keeps them under it.
     - The timing bench of the routed adder. Not built yet, held by
       ``plan:check:adder_timing`` and ``plan:block:central``.
   * - 42
     - The stack pin assignment waited for the evaluate bench of LTGEN4_X1,
       which is drawn after the sizing pass, and the t4 path through the
       two-finger A2 input came to about 761 ps.
     - medium
     - The sizing pass fixes the assignment from a modelled LTGEN4_X1 with
       each arrangement's t4 load, and the LTGEN4_X1 benches confirm the t4
       path within 760 ps before DAO21_X2 is drawn.
     - The sizing check and the evaluate_LTGEN4 row. Not built yet, held by
       ``miss:review:evaluate_path_budget``, ``lace:spec:evaluate_LTGEN4``
       and ``plan:cell:LTGEN4_X1``.
   * - 43
     - Stage 2 took 257 ps after h4 (135 ps edge) and 268 ps after q4
       (153 ps edge) on the same pin, so an ideal ramp on the late input
       would let both rows pass while the pair exceeds 760 ps.
     - medium
     - The DAO21_X2 evaluate bench drives its late input through the
       stage-1 output stage that faces it in the adder, each with its hop.
     - The evaluate_DAO21 row. Not built yet, held by
       ``lace:spec:evaluate_DAO21`` and ``plan:cell:DAO21_X2``.

No fault was found in charge sharing or in the input rule with the late input
on A1, because the inner precharge of the A1-A2 node leaves nothing to share,
nor in the clock reference of the pair.
