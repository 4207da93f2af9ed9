# Kit comparison tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [caseText kit_small.lib]

# Write the small library with its cell renamed and the named delay tables scaled
proc library {name cell {delay 1.0} {kinds {cell_rise cell_fall}}} {
    set text [string map [list "cell (INV)" "cell ($cell)"] $::small]
    return [scratchFile kit/$name [scaleTables $text $kinds $delay]]
}

proc pending {name rows} {
    return [scratchFile kit/$name [join $rows \n]]
}

# Run kitcheck on our library, by default against the unscaled kit, and return its exit code and verdict lines
proc kitcheck {ours rows {kit ""}} {
    if {$kit eq ""} {
        set kit [library kit.lib sg13g2_inv_1]
    }
    lassign [script kitcheck.tcl -lib $ours -kit $kit -same [library same.lib INV_X1] -pending [pending pending.txt $rows]] code output
    set verdicts [lsearch -all -inline -regexp [split $output \n] {^kitcheck (PASS|MISS|FAIL):}]
    puts "  exit $code: [join $verdicts "\n  "]"
    return [list $code {*}$verdicts]
}

set rise {miss:inv_x1:kit_rise_delay rises 6% slow}
set fall {miss:inv_x1:kit_fall_delay falls 6% slow}

test kit-point {the middle of a cell gives the mean of its corners, each edge from its own table} -body {
    set found [lace::kit::figures [lace::liberty::read [file join $cases kit_small.lib]] INV Y A 0.055 0.0055]
    lmap value [dict values $found] {format %.3f $value}
} -result {3.000 30.000 31.000}

test kit-units {a library in other units fails} -body {
    set path [scratchFile kit/ps.lib [string map {1ns 1ps} $small]]
    lace::kit::figures [lace::liberty::read $path] INV Y A 0.055 0.0055
} -returnCodes error -result {the library's time_unit is "1ps", not 1ns}

test kit-no-cell {a library without the cell fails} -body {
    lace::kit::figures [lace::liberty::read [file join $cases kit_small.lib]] INV_X4 Y A 0.05 0.005
} -returnCodes error -result {the Liberty has no cell INV_X4}

test kit-missing {a missing library fails} -body {
    lace::liberty::read [file join $cases no_such.lib]
} -returnCodes error -match glob -result {no Liberty file */tests/cases/char/no_such.lib}

test kit-garbled {a garbled library fails} -body {
    set path [scratchFile kit/garbled.lib [string range $small 0 200]]
    lace::liberty::read $path
} -returnCodes error -match glob -result {*/kit/garbled.lib: group pin (Y) is never closed}

test kit-capacitance-bound {a capacitance just inside 10% passes and just past fails, on either side} -body {
    set reference {capacitance 2.0 cell_rise 40.0 cell_fall 40.0}
    lmap value {2.1998 2.2002 1.8002 1.7998} {
        lindex [lace::kit::compare [dict replace $reference capacitance $value] $reference] 1
    }
} -result {0 1 0 1}

test kit-delay-bound {a delay just inside 5% passes and just past fails, each edge on its own} -body {
    set reference {capacitance 2.0 cell_rise 40.0 cell_fall 30.0}
    list [lindex [lace::kit::compare [dict replace $reference cell_rise 41.99] $reference] 1] \
        [lindex [lace::kit::compare [dict replace $reference cell_rise 42.01] $reference] 1] \
        [lindex [lace::kit::compare [dict replace $reference cell_fall 31.49] $reference] 1] \
        [lindex [lace::kit::compare [dict replace $reference cell_fall 31.51] $reference] 1] \
        [lindex [lace::kit::compare [dict replace $reference cell_fall 28.49] $reference] 1]
} -result {0 1 0 1 1}

test kit-no-figure {a missing figure fails} -body {
    lace::kit::compare {capacitance 2.0 cell_rise 40.0} {capacitance 2.0 cell_rise 40.0 cell_fall 30.0}
} -returnCodes error -result {no cell_fall figure to compare}

test kit-script-pass {figures within their bounds pass while no row is listed} -body {
    kitcheck [library ours.lib INV_X1 1.04] {}
} -result {0 {kitcheck PASS: INV_X1 lies within its bounds of sg13g2_inv_1}}

test kit-script-miss {a rise 6% slow is a miss while its own row is listed} -body {
    kitcheck [library ours.lib INV_X1 1.06 cell_rise] [list $rise]
} -result {0 {kitcheck MISS: cell_rise lies beyond its bound, listed as miss:inv_x1:kit_rise_delay}}

test kit-script-both {both delays 6% slow are misses while both rows are listed} -body {
    kitcheck [library ours.lib INV_X1 1.06] [list $fall $rise]
} -result {0 {kitcheck MISS: cell_rise lies beyond its bound, listed as miss:inv_x1:kit_rise_delay} {kitcheck MISS: cell_fall lies beyond its bound, listed as miss:inv_x1:kit_fall_delay}}

test kit-script-other-misses {a listed rise does not cover a fall that misses beside it} -body {
    kitcheck [library ours.lib INV_X1 1.06] [list $rise]
} -match glob -result {1 {kitcheck FAIL: miss:inv_x1:kit_fall_delay misses and is not in */kit/pending.txt}}

test kit-script-wrong-row {a rise that misses under the fall's row fails on both rows} -body {
    kitcheck [library ours.lib INV_X1 1.06 cell_rise] [list $fall]
} -match glob -result {1 {kitcheck FAIL: miss:inv_x1:kit_rise_delay misses and is not in */kit/pending.txt; miss:inv_x1:kit_fall_delay meets its bound, so it must leave */kit/pending.txt}}

test kit-script-unlisted {a rise 6% slow fails while not listed} -body {
    kitcheck [library ours.lib INV_X1 1.06 cell_rise] {}
} -match glob -result {1 {kitcheck FAIL: miss:inv_x1:kit_rise_delay misses and is not in */kit/pending.txt}}

test kit-script-stale {a listed miss fails once its figure meets its bound} -body {
    kitcheck [library ours.lib INV_X1] [list $rise]
} -match glob -result {1 {kitcheck FAIL: miss:inv_x1:kit_rise_delay meets its bound, so it must leave */kit/pending.txt}}

test kit-script-stray {an owned row that names no figure fails} -body {
    kitcheck [library ours.lib INV_X1] {{miss:inv_x1:kit_delay both edges slow}}
} -match glob -result {1 {kitcheck FAIL: miss:inv_x1:kit_delay in */kit/pending.txt names no figure of this check}}

test kit-script-capacitance {an input capacitance 11% high fails while not listed} -body {
    kitcheck [scratchFile kit/heavy.lib [string map {"cell (INV)" "cell (INV_X1)" "capacitance : 0.003" "capacitance : 0.00333"} $small]] {}
} -match glob -result {1 {kitcheck FAIL: miss:inv_x1:kit_capacitance misses and is not in */kit/pending.txt}}

test kit-script-no-library {a missing kit library fails} -body {
    kitcheck [library ours.lib INV_X1] {} [file join $cases no_such.lib]
} -match glob -result {1 {kitcheck FAIL: no Liberty file */tests/cases/char/no_such.lib}}

cleanupTests
