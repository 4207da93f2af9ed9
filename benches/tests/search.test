# Charge-sharing search: sequences, decks, logs, worst picks and the report

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
set cases [file join $project tests cases benches]
source [file join $project char lace.tcl]
source [file join $project benches lib search.tcl]
source [file join $project benches lib report.tcl]

proc readText {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc rows {args} {
    set rows {}
    foreach value $args {
        lappend rows [dict create low_pct $value recovery_ps $value]
    }
    return $rows
}

set good {100/-/- -/-/- 50/-/- 50/e/- -/-/100 100/e/- 50/-/- 0/e/-}

# Sequences under the input rule
test search-valid {a sequence that keeps the rule has no problem} -body {
    lace::search::problems $good
} -result {}

test search-path {a second evaluate that ends with a path to ground is refused} -body {
    lace::search::problems {-/-/0 -/-/0 -/-/- -/-/- -/-/- -/-/- -/-/- -/-/-}
} -result {{the second evaluate ends with a path to ground}}

test search-deep-path {the deep path through the transmit pairs counts as a path} -body {
    lace::search::problems {-/-/- -/-/- -/-/0 -/-/- 0/-/- -/-/- 50/-/- 100/-/-}
} -result {{the second evaluate ends with a path to ground}}

test search-no-path {A2 and B2 high with A1 and B1 low leave no path} -body {
    lace::search::problems {-/-/- -/-/- -/-/- -/-/- 0/-/- -/-/50 -/-/- -/-/-}
} -result {}

test search-fall-unrisen {an input cannot fall without having risen} -body {
    lace::search::problems {-/e/- -/-/- -/-/- -/-/- -/-/50 -/-/- -/-/- -/-/-}
} -result {{A0 falls in the precharge without having risen}}

test search-rise-high {an input still high cannot rise again} -body {
    lace::search::problems {0/-/50 -/-/- -/-/- -/-/- -/-/- -/-/- -/-/- -/-/-}
} -result {{A0 rises in the second evaluate while it is still high}}

test search-no-rise {a sequence needs a late rise} -body {
    lace::search::problems {0/e/- -/-/- -/-/- -/-/- -/-/- -/-/- -/-/- -/-/-}
} -result {{no input rises in the second evaluate}}

test search-garbled-state {a state that is not first/fall/second is refused} -body {
    lace::search::problems {0/e -/-/- -/-/- -/-/- -/-/50 -/-/- -/-/- -/-/-}
} -result {{A0: "0/e" is not first/fall/second}}

test search-unknown-edge {a rise at 75 ps is not one of the arrivals} -body {
    lace::search::problems {-/-/75 -/-/- -/-/- -/-/- -/-/- -/-/- -/-/- -/-/-}
} -result {{A0: "-/-/75" holds an unknown edge}}

test search-short {a sequence of seven inputs is refused} -body {
    lace::search::problems [lrange $good 0 6]
} -result {{a sequence needs 8 inputs, not 7}}

test search-seeded {the same seed draws the same distinct sequences, each under the rule} -body {
    set first [lace::search::sequences 40 7]
    set second [lace::search::sequences 40 7]
    set other [lace::search::sequences 40 8]
    set bad 0
    foreach sequence $first {
        incr bad [llength [lace::search::problems $sequence]]
    }
    list [expr {$first eq $second}] [expr {$first ne $other}] [llength [lsort -unique $first]] $bad
} -result {1 1 40 0}

test search-count {a count of zero is refused} -body {
    lace::search::sequences 0 1
} -returnCodes error -result {the count must be a positive whole number, not "0"}

# Waveforms
test search-wave {a rise at 50 ps, an early fall and a rise at 100 ps} -body {
    lace::search::wave 50/e/100 1.2
} -result {pwl(0.0000n 0 1.1083n 0 1.1583n 1.2 3.2000n 1.2 3.2500n 0 4.1583n 0 4.2083n 1.2)}

test search-wave-late {a late fall ends before CLK starts to rise at 4 ns} -body {
    lace::search::wave 0/l/- {{vdd}}
} -result {pwl(0.0000n 0 1.0583n 0 1.1083n {vdd} 3.9000n {vdd} 3.9500n 0)}

test search-deck-near {a deck with moments puts each neighbour's fall on its copy's moment} -body {
    set deck [lace::search::deck $good [lace::corner::get slow_1p08V_125C] [file join $project netlist] {bit3 399.5 bit8 100}]
    list [regexp {vnear3 near3 0 pwl\(0 1.08 4.4578n 1.08 4.5078n 0\)} $deck] [regexp {vnear8 near8 0 pwl\(0 1.08 4.1583n 1.08 4.2083n 0\)} $deck]
} -result {1 1}

test search-deck-alone {a deck without moments holds both neighbours high} -body {
    set deck [lace::search::deck $good [lace::corner::get slow_1p08V_125C] [file join $project netlist] {}]
    list [regexp {vnear3 near3 0 1.08\n} $deck] [regexp {vnear8 near8 0 1.08\n} $deck]
} -result {1 1}

test search-deck-netlist {a deck without its extracted netlist fails} -body {
    lace::search::deck $good [lace::corner::get slow_1p08V_125C] [file join $project nowhere] {}
} -returnCodes error -match glob -result {no extracted netlist */nowhere/LHGEN4_X1.spice}

# Logs
test search-log {a log gives each copy's moment, lowest Y, output and recovery} -body {
    set figures [lace::search::figures [readText search_good.log.txt] 1.08 good]
    lmap value [concat [dict values [dict get $figures bit3]] [dict values [dict get $figures bit8]]] {format %.4g $value}
} -result {399.5 99.91 0.02116 0.8665 399.5 99.91 0.05622 0.8665}

test search-log-no-figure {a log without the recovery of bit 3 fails} -body {
    lace::search::figures [readText search_no_figure.log.txt] 1.08 no_figure
} -returnCodes error -result {measurement back3 is missing from no_figure}

test search-log-garbled {a log whose recovery failed fails} -body {
    lace::search::figures [readText search_garbled.log.txt] 1.08 garbled
} -returnCodes error -match glob -result {ngspice failed in garbled: *failed*}

test search-log-truncated {a log that stops before the end of the deck fails} -body {
    lace::search::figures [readText search_truncated.log.txt] 1.08 truncated
} -returnCodes error -result {ngspice failed in truncated: the log does not reach the end of the deck}

# Worst of a list
test search-worst-low {the lowest Y wins, in either order} -body {
    list [lace::search::worst [rows 82.5 81.5] low_pct] [lace::search::worst [rows 81.5 82.5] low_pct]
} -result {1 0}

test search-worst-recovery {the latest recovery wins, in either order} -body {
    list [lace::search::worst [rows 700 730] recovery_ps] [lace::search::worst [rows 730 700] recovery_ps]
} -result {1 0}

test search-worst-tie {the first of equal values wins} -body {
    lace::search::worst [rows 700 700] recovery_ps
} -result 0

test search-worst-number {a figure that is no number fails} -body {
    lace::search::worst [list [dict create recovery_ps 700] [dict create recovery_ps n/a]] recovery_ps
} -returnCodes error -result {row 1 has recovery_ps = "n/a", not a number}

test search-worst-empty {no rows fail} -body {
    lace::search::worst {} low_pct
} -returnCodes error -result {no row to pick the worst low_pct from}

# Results files
test search-rows {a results file reads back with its figures} -body {
    set rows [lace::search::readRows [file join $cases rows_good.csv]]
    list [llength $rows] [dict get [lindex $rows 2] low_pct] [lace::search::worst $rows low_pct] [lace::search::worst $rows recovery_ps]
} -result {4 81.83 2 0}

foreach {name message} {
    rows_header {*does not start with the header*}
    rows_short {*row 3 has 7 fields, not 8}
    rows_number {*row 3: low_pct "low" is not a number}
    rows_path {*row 3: the second evaluate ends with a path to ground}
    rows_copy {*row 3: unknown copy bit5}
    rows_empty {*holds no result}
    rows_missing {no search results *}
} {
    test search-$name "a results file $name fails" -body {
        lace::search::readRows [file join $cases $name.csv]
    } -returnCodes error -match glob -result $message
}

# Report
proc goodSets {} {
    set rows [lace::search::readRows [file join $::cases rows_good.csv]]
    set sets [dict create]
    foreach label {slow_1p08V_125C_intact slow_1p08V_125C_halved typ_1p20V_25C_intact} {
        dict set sets $label $rows
    }
    return $sets
}

test search-picks {each sequence is picked once, with every reason} -body {
    set rows [lace::search::readRows [file join $cases rows_good.csv]]
    set picks [lace::search::picks [dict create slow_1p08V_125C_intact $rows typ_1p20V_25C_intact $rows]]
    list [lmap pick $picks {dict get $pick index}] [dict get [lindex $picks 0] reasons]
} -result {{1 0} {{lowest Y, slow_1p08V_125C_intact (81.83 on bit3)} {lowest Y, typ_1p20V_25C_intact (81.83 on bit3)}}}

test search-bench {the bench lines give each copy its moment at both corners} -body {
    set text [lace::search::benchText [goodSets] title]
    list [regexp {\.param s1_3_at=\{search_slow \? 4\.2038n : 4\.2038n\}} $text] \
        [regexp {\.param s1_8_at=\{search_slow \? 4\.2138n : 4\.2138n\}} $text] \
        [regexp {\.meas tran searched_q4 param='max\(s1_8_q4,s2_8_q4\)'} $text] \
        [regexp {\.meas tran searched_low3 param='min\(s1_3_low,s2_3_low\)'} $text]
} -result {1 1 1 1}

test search-bench-corner {the bench needs the intact set at both corners} -body {
    lace::search::benchText [dict remove [goodSets] typ_1p20V_25C_intact] title
} -returnCodes error -result {the bench needs the intact set at typ_1p20V_25C}

test search-sets-differ {sets that ran other sequences fail} -body {
    lace::search::benchText [dict replace [goodSets] typ_1p20V_25C_intact [lace::search::readRows [file join $cases rows_other.csv]]] title
} -returnCodes error -result {typ_1p20V_25C_intact ran other sequences than slow_1p08V_125C_intact}

test search-sets-label {a set that names no keeper fails} -body {
    lace::search::markdown [dict create slow_1p08V_125C [lace::search::readRows [file join $cases rows_good.csv]]] run
} -returnCodes error -result {"slow_1p08V_125C" is not CORNER_intact or CORNER_halved}

cleanupTests
