# Wide-metal spacing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests/cases/drc]
set work [file join $root build/drc/tests]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
source [file join $root tests/process.tcl]
file delete -force $work
file mkdir $work

# Write a case's GDS once per run
proc layout {case} {
    set gds [file join $::work $case.gds]
    if {[file exists $gds]} {
        return $gds
    }
    exec $::python [file join $::root drc/tests/cases.py] [file join $::cases $case.txt] $gds
    return $gds
}

# Run the check, returning its exit code and output
proc check {gds args} {
    lassign [exitStatus $::python [file join $::root drc/wide_space.py] $gds {*}$args] code output
    puts "  [lindex [split $output \n] end]"
    return [list $code $output]
}

# Run the check, returning its exit code and last line
proc verdict {gds args} {
    lassign [check $gds {*}$args] code output
    return [list $code [lindex [split $output \n] end]]
}

# Count the pairs of one rule in the summary line
proc pairs {gds rule args} {
    lassign [check $gds {*}$args] code output
    set summary [lindex [split $output \n] end]
    if {![regexp "^wide_space: \\S+ (.*, )?$rule (\\d+) pairs" $summary -> before count]} {
        return [list $code "no summary: $summary"]
    }
    return [list $code $count]
}

# Make a kit root named nokit from the case files
proc kit {name layers rules {place default}} {
    set kit [file join $::work $name nokit]
    set decks [file join $kit libs.tech/klayout/tech/drc/rule_decks]
    set pycell [file join $kit libs.tech/klayout/python/sg13g2_pycell_lib]
    file mkdir $decks $pycell
    if {$layers ne ""} {
        file copy [file join $::cases $layers] [file join $decks layers_def.drc]
    }
    foreach file $rules {
        if {$place eq "default"} {
            file copy [file join $::cases $file] [file join $decks sg13g2_tech_default.json]
        } else {
            file copy [file join $::cases $file] [file join $pycell sg13g2_tech_mod.json]
            set place default
        }
    }
    return $kit
}

test m1-gap {a line 0.215 um from a wide Metal1 line fails and 0.22 um passes} -body {
    list [pairs [layout m1_gap_0215] M1.e] [pairs [layout m1_gap_0220] M1.e]
} -result {{1 1} {0 0}}

test m1-run {a Metal1 run of 0.99 um passes and 1.01 um fails} -body {
    list [pairs [layout m1_run_0990] M1.e] [pairs [layout m1_run_1010] M1.e]
} -result {{0 0} {1 1}}

test m1-wide {a neighbour 0.29 um wide passes and 0.31 um wide fails on Metal1} -body {
    list [pairs [layout m1_wide_0290] M1.e] [pairs [layout m1_wide_0310] M1.e]
} -result {{0 0} {1 1}}

test m1-run-limit {a Metal1 run of exactly 1.000 um passes, and 1.001 um and 1.002 um fail} -body {
    list [pairs [layout m1_run_1000] M1.e] [pairs [layout m1_run_1001] M1.e] [pairs [layout m1_run_1002] M1.e]
} -result {{0 0} {1 1} {1 1}}

test m1-wide-limit {a neighbour exactly 0.300 um wide is not wide and passes, and 0.301 um wide fails} -body {
    list [pairs [layout m1_wide_0300] M1.e] [pairs [layout m1_wide_0301] M1.e]
} -result {{0 0} {1 1}}

test m2-gap {a line 0.235 um from a wide Metal2 line fails and 0.24 um passes} -body {
    list [pairs [layout m2_gap_0235] M2.e] [pairs [layout m2_gap_0240] M2.e]
} -result {{1 1} {0 0}}

test m2-run {a Metal2 run of 0.99 um passes and 1.01 um fails} -body {
    list [pairs [layout m2_run_0990] M2.e] [pairs [layout m2_run_1010] M2.e]
} -result {{0 0} {1 1}}

test m2-wide {a neighbour 0.38 um wide passes and 0.40 um wide fails on Metal2} -body {
    list [pairs [layout m2_wide_0380] M2.e] [pairs [layout m2_wide_0400] M2.e]
} -result {{0 0} {1 1}}

test side-rails {the rail ends at both sides pass the side margin} -body {
    pairs [layout side_rails] M1.e --width 1.44
} -result {0 0}

test side-left {a line 0.105 um from the left side fails over 1.01 um, not over 0.99 um or at 0.11 um} -body {
    list [pairs [layout side_left_0105_1010] M1.e --width 1.44] \
        [pairs [layout side_left_0110_1010] M1.e --width 1.44] \
        [pairs [layout side_left_0105_0990] M1.e --width 1.44]
} -result {{1 1} {0 0} {0 0}}

test side-right {a line 0.105 um from the right side fails over 1.01 um, not over 0.99 um or at 0.11 um} -body {
    list [pairs [layout side_right_0105_1010] M1.e --width 1.44] \
        [pairs [layout side_right_0110_1010] M1.e --width 1.44] \
        [pairs [layout side_right_0105_0990] M1.e --width 1.44]
} -result {{1 1} {0 0} {0 0}}

test side-high {the side line reaches the top of a line that ends above the cell height} -body {
    lassign [check [layout side_left_high] --width 1.44] code output
    list $code [regexp {M1.e Metal1 \(0.105,4.500;0.105,6.000\) is 0.215 um from the left side margin} $output] \
        [pairs [layout side_left_high] M1.e --width 1.44]
} -result {1 1 {1 1}}

test side-low {the side line reaches the bottom of a line that starts below the cell} -body {
    lassign [check [layout side_left_low] --width 1.44] code output
    list $code [regexp {M1.e Metal1 \(0.105,-1.500;0.105,0.000\) is 0.215 um from the left side margin} $output] \
        [pairs [layout side_left_low] M1.e --width 1.44]
} -result {1 1 {1 1}}

test side-metal2 {the Metal2 side margin is half of Mn.e} -body {
    pairs [layout side_m2_0115_1010] M2.e --width 1.44
} -result {1 1}

test side-off {without a width the sides are not checked} -body {
    pairs [layout side_left_0105_1010] M1.e
} -result {0 0}

test side-past {metal past a side fails} -body {
    check [layout side_past] --width 1.44
} -match glob -result {2 {*Metal1 spans x = -0.050 to 1.440 um, past the sides*}}

test inv-old {the INV_X1 drawn before its redraw shows the pin A to strap pairs} -body {
    set gds [layout inv_x1_old]
    lassign [check $gds --width 1.44 --height 5.04] code output
    list [pairs $gds M1.e --width 1.44 --height 5.04] \
        [regexp {M1.e Metal1 \(0.715,2.850;0.715,1.500\) is 0.180 um from \(0.895,} $output] \
        [regexp {M1.e Metal1 \(0.895,[^)]*\) is 0.180 um from \(0.715,2.850;0.715,1.500\)} $output]
} -result {{1 2} 1 1}

test kit-cells {no cell of the kit's sg13g2_stdcell library has a pair} -body {
    set gds [file join $env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds]
    lassign [check $gds --all-cells] code output
    set summaries [lsearch -all -inline -regexp [split $output \n] {M5.e \d+ pairs}]
    set passes [lsearch -all -inline -regexp $summaries { pass$}]
    puts "  [llength $passes] of [llength $summaries] cells pass"
    list $code [expr {[llength $summaries] > 0}] [expr {[llength $passes] == [llength $summaries]}]
} -result {0 1 1}

test gds-empty {an empty GDS fails} -body {
    set gds [file join $work empty.gds]
    close [open $gds w]
    check $gds
} -match glob -result {2 {*error: empty GDS *empty.gds}}

test gds-garbled {a GDS cut short fails} -body {
    set gds [layout m1_gap_0220]
    set channel [open $gds rb]
    set bytes [read $channel 200]
    close $channel
    set cut [file join $work cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel $bytes
    close $channel
    check $cut
} -match glob -result {2 {*error: garbled GDS *cut.gds*}}

test gds-text {a text file in place of a GDS fails} -body {
    set text [file join $work text.gds]
    file copy -force [file join $cases m1_gap_0220.txt] $text
    check $text
} -match glob -result {2 {*error: *text.gds is not a GDS file}}

test gds-missing {a missing GDS fails} -body {
    check [file join $work absent.gds]
} -match glob -result {2 {*error: missing GDS *absent.gds}}

test gds-two-tops {a GDS with two top cells fails unless one is named} -body {
    set gds [layout two_tops]
    list [lindex [check $gds] 0] [pairs $gds M1.e --cell TWO]
} -result {2 {0 0}}

test gds-no-metal {a cell without metal fails, with or without the side margin} -body {
    set gds [layout no_metal]
    list [verdict $gds] [verdict $gds --width 1.44]
} -result {{2 {wide_space: error: NO_METAL holds no Metal1 shape on layer 8/0, so it cannot be checked}} {2 {wide_space: error: NO_METAL holds no Metal1 shape on layer 8/0, so it cannot be checked}}}

test gds-pins-only {a cell with metal on the pin datatype only fails} -body {
    verdict [layout no_metal_pins] --width 1.44
} -result {2 {wide_space: error: NO_METAL_PINS holds no Metal1 shape on layer 8/0, so it cannot be checked}}

test gds-empty-cell {naming an empty cell fails and naming its neighbour passes} -body {
    set gds [layout one_empty]
    list [verdict $gds --cell EMPTY] [verdict $gds --cell FULL]
} -result {{2 {wide_space: error: EMPTY holds no Metal1 shape on layer 8/0, so it cannot be checked}} {0 {wide_space: FULL 1 Metal1 shapes, M1.e 0 pairs, M2.e 0 pairs, M3.e 0 pairs, M4.e 0 pairs, M5.e 0 pairs pass}}}

test gds-all-empty {an empty cell among all cells fails the run while the others are still checked} -body {
    lassign [check [layout one_empty] --all-cells] code output
    set lines [split $output \n]
    list $code [lsearch -all -inline -glob $lines {*EMPTY*}] [lsearch -all -inline -glob $lines {*FULL*}]
} -result {2 {{wide_space: error: EMPTY holds no Metal1 shape on layer 8/0, so it cannot be checked}} {{wide_space: FULL 1 Metal1 shapes, M1.e 0 pairs, M2.e 0 pairs, M3.e 0 pairs, M4.e 0 pairs, M5.e 0 pairs pass}}}

test gds-block-no-cells {a block written without its cells' contents fails, and so does its empty cell} -body {
    set gds [layout no_metal_block]
    list [verdict $gds] [verdict $gds --cell INV_X1]
} -result {{2 {wide_space: error: BLOCK holds no Metal1 shape on layer 8/0, so it cannot be checked}} {2 {wide_space: error: INV_X1 holds no Metal1 shape on layer 8/0, so it cannot be checked}}}

test case-unparsed {a case line that is no rectangle fails} -body {
    layout unparsed
} -returnCodes error -match glob -result {*unparsed.txt line 2: unparsed line*}

test case-unknown-place {a case that places a cell it does not define fails} -body {
    layout place_unknown
} -returnCodes error -match glob -result {cases: *place_unknown.txt places INV_X1, which it does not define}

test kit-values {the rule values come from the kit's JSON} -body {
    set gds [layout m1_gap_0220]
    list [pairs $gds M1.e] [pairs $gds M1.e --kit [kit values kit_layers.drc kit_rules.json]]
} -result {{0 0} {1 1}}

test kit-pycell {the pycell JSON is read before the deck's default} -body {
    pairs [layout m1_gap_0220] M1.e --kit [kit pycell kit_layers.drc {kit_rules.json kit_rules_garbled.json} pycell]
} -result {1 1}

test kit-garbled-json {a garbled rule JSON fails} -body {
    check [layout m1_gap_0220] --kit [kit garbled_json kit_layers.drc kit_rules_garbled.json]
} -match glob -result {2 {*error: cannot read the rules in *sg13g2_tech_default.json*}}

test kit-missing-value {a rule JSON without Mn_e_cr fails} -body {
    check [layout m1_gap_0220] --kit [kit no_value kit_layers.drc kit_rules_no_value.json]
} -match glob -result {2 {*error: *sg13g2_tech_default.json has no positive number for Mn_e_cr}}

test kit-garbled-layers {a garbled layer definition fails} -body {
    check [layout m1_gap_0220] --kit [kit garbled_layers kit_layers_garbled.drc kit_rules.json]
} -match glob -result {2 {*error: *layers_def.drc line 5: unparsed layer definition: metal2_drw = get_polygons(10)}}

test kit-missing-layers {a kit without its layer file fails} -body {
    check [layout m1_gap_0220] --kit [kit no_layers "" kit_rules.json]
} -match glob -result {2 {*error: cannot read the layer file *layers_def.drc*}}

test kit-absent {a kit folder that does not exist fails} -body {
    check [layout m1_gap_0220] --kit [file join $work absent nokit]
} -match glob -result {2 {*error: no rule JSON in *absent/nokit*}}

test kit-unset {no kit root fails} -body {
    set gds [layout m1_gap_0220]
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        check $gds
    } finally {
        set env(PDK_ROOT) $saved
    }
} -match glob -result {2 {*error: PDK_ROOT is not set and no --kit was given}}

cleanupTests
