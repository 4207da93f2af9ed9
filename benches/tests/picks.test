# Worst-of picks of the bench decks

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
set benches [file join $project benches]
set cases [file join $project tests cases benches]
source [file join $project char lace.tcl]

# Write the decks under build, in a folder of this process so that two runs never meet
set work [file join $project build picks_[pid]]

# Supply of the test decks, away from 1 V so that a lost /vdd shows
set vdd 1.08

# Describe the groups, families and picks of each deck
#   A leaf is a per-sequence measure, and it joins the group whose pattern its name matches in its own
#   file. The leaves of a family take distinct values in every run, and each leaf is the extreme of its
#   family in at least one run. A pick gives its direction, the groups that it must read and the
#   conversion of its figure. The files are listed in the order of the deck, because charge_share.sp
#   includes sequences.sp ahead of its own picks, which read the searched ones.
set specs {
    charge_share {
        files {sequences.sp charge_share.sp}
        params {clock}
        groups {
            sequences.sp {
                searched_out3 {^s\d+_3_out$}
                searched_out8 {^s\d+_8_out$}
                searched_q4 {^s\d+_8_q4$}
                searched_back3 {^s\d+_3_back$}
                searched_back8 {^s\d+_8_back$}
                searched_low3 {^s\d+_3_low$}
                searched_low8 {^s\d+_8_low$}
            }
            charge_share.sp {
                first_out3 {^s\d+_\d+_out3$}
                first_out8 {^s\d+_\d+_out8$}
                first_q4 {^s\d+_\d+_q4$}
                first_back3 {^s\d+_\d+_back3$}
                first_back8 {^s\d+_\d+_back8$}
                first_low3 {^s\d+_\d+_low3$}
                first_low8 {^s\d+_\d+_low8$}
            }
        }
        families {
            output {max {1.05 - 0.01 * $rank} {first_out3 first_out8 first_q4 searched_out3 searched_out8 searched_q4}}
            back {max {$clock + (950 - 10 * $rank) * 1e-12} {first_back3 first_back8 searched_back3 searched_back8}}
            low {min {0.80 + 0.01 * $rank} {first_low3 first_low8 searched_low3 searched_low8}}
        }
        picks {
            searched_out3 {max {searched_out3} value}
            searched_out8 {max {searched_out8} value}
            searched_q4 {max {searched_q4} value}
            searched_back3 {max {searched_back3} value}
            searched_back8 {max {searched_back8} value}
            searched_low3 {min {searched_low3} value}
            searched_low8 {min {searched_low8} value}
            worst_out3 {max {first_out3 searched_out3} value}
            worst_out8 {max {first_out8 searched_out8} value}
            worst_q4 {max {first_q4 searched_q4} value}
            worst_back3 {max {first_back3 searched_back3} value}
            worst_back8 {max {first_back8 searched_back8} value}
            worst_low3 {min {first_low3 searched_low3} value}
            worst_low8 {min {first_low8 searched_low8} value}
            LHGEN4_X1_bit3_out_pct {max {first_out3 searched_out3} percent}
            LHGEN4_X1_bit8_out_pct {max {first_out8 searched_out8} percent}
            LHGEN4_X1_q4_out_pct {max {first_q4 searched_q4} percent}
            LHGEN4_X1_out_pct {max {first_out3 searched_out3 first_out8 searched_out8 first_q4 searched_q4} percent}
            LHGEN4_X1_bit3_recovery_ps {max {first_back3 searched_back3} recovery}
            LHGEN4_X1_bit8_recovery_ps {max {first_back8 searched_back8} recovery}
            LHGEN4_X1_recovery_ps {max {first_back3 searched_back3 first_back8 searched_back8} recovery}
            LHGEN4_X1_node_low_pct {min {first_low3 searched_low3 first_low8 searched_low8} percent}
        }
    }
    hold {
        files {hold.sp}
        params {}
        groups {
            hold.sp {
                node {^lh[38]_[ab]_node$}
                out3 {^lh3_[ab]_out$}
                out8 {^lh8_[ab]_out$}
                q4 {^lh8_[ab]_q4$}
            }
        }
        families {
            node {min {0.90 + 0.02 * $rank} {node}}
            output {max {0.20 - 0.02 * $rank} {out3 out8 q4}}
        }
        picks {
            LHGEN4_X1_node_pct {min {node} percent}
            LHGEN4_X1_out_pct {max {out3 out8 q4} percent}
        }
    }
    contention {
        files {contention.sp}
        params {}
        groups {
            contention.sp {
                bit3 {^lh3_amps$}
                bit8 {^lh8_amps$}
            }
        }
        families {
            supply {magnitude {-(5.0 - 1.5 * $rank) * 1e-6} {bit3 bit8}}
        }
        picks {
            LHGEN4_X1_precharge_ua {magnitude {bit3 bit8} microamps}
        }
    }
    evaluate {
        files {evaluate.sp}
        params {}
        groups {
            evaluate.sp {
                bit3 {^lh3_h4_s$}
                bit8 {^lh8_h4_s$}
                q4 {^lh8_q4_s$}
            }
        }
        families {
            delay {max {(120 - 7 * $rank) * 1e-12} {bit3 bit8 q4}}
        }
        picks {
            LHGEN4_X1_bit3_ps {max {bit3} ps}
            LHGEN4_X1_bit8_ps {max {bit8} ps}
            LHGEN4_X1_q4_ps {max {q4} ps}
            LHGEN4_X1_ps {max {bit3 bit8 q4} ps}
        }
    }
}

# Read a SPICE number with its scale suffix
proc spiceNumber {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "$where is not a number: $text"
    }
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Read the leaves, picks and parameters of a deck's files, given in the order of the spec's files
proc readDeck {spec paths} {
    set files [dict get $spec files]
    if {[llength $paths] != [llength $files]} {
        error "the deck needs [llength $files] files, not [llength $paths]"
    }
    set leaves [dict create]
    set picks [dict create]
    set params [dict create]
    set names [lmap path $paths {file tail $path}]
    foreach path $paths file $files {
        set groups [dict get $spec groups $file]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set number 0
        set previous ""
        foreach line $lines {
            incr number
            set where "line $number of [file tail $path]"

            # Refuse a continued measure, whose end the test would not see
            if {[regexp {^\s*\+} $line] && [regexp -nocase {^\s*\.meas} $previous]} {
                error "cannot read the continued measure on $where: [string trim $line]"
            }
            if {[string trim $line] ne ""} {
                set previous $line
            }

            if {[regexp -nocase {^\s*\.meas} $line]} {
                if {[regexp -nocase {^\s*\.meas(?:ure)?\s+tran\s+([a-z_]\w*)\s+param\s*=\s*'([^']*)'\s*$} $line -> name expression]} {
                    set key [string tolower $name]
                    if {[dict exists $picks $key] || [dict exists $leaves $key]} {
                        error "$name is measured twice, again on $where"
                    }
                    dict set picks $key [dict create name $name line $line expression $expression where $where]
                } elseif {[regexp -nocase {^\s*\.meas(?:ure)?\s+tran\s+([a-z_]\w*)\s+(?:max|min|avg|rms|pp|integ|when|trig|find|deriv|min_at|max_at)\s} $line -> name]} {
                    set key [string tolower $name]
                    if {[dict exists $picks $key] || [dict exists $leaves $key]} {
                        error "$name is measured twice, again on $where"
                    }
                    set found {}
                    dict for {group pattern} $groups {
                        if {[regexp $pattern $key]} {
                            lappend found $group
                        }
                    }
                    if {[llength $found] != 1} {
                        error "the measure $name on $where falls in [llength $found] groups of the test, not 1"
                    }
                    dict set leaves $key [lindex $found 0]
                } else {
                    error "cannot read the measure on $where: [string trim $line]"
                }
            } elseif {[regexp -nocase {^\s*\.param\s+([a-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set params [string tolower $name] [dict create line $line value $value where $where]
            }
        }
    }

    # Hold the picks to the spec's list, both ways
    dict for {name -} [dict get $spec picks] {
        if {![dict exists $picks [string tolower $name]]} {
            error "no pick $name in [join $names {, }]"
        }
    }
    set expected [lmap name [dict keys [dict get $spec picks]] {string tolower $name}]
    dict for {key pick} $picks {
        if {$key ni $expected} {
            error "the pick [dict get $pick name] on [dict get $pick where] is not one that the test checks"
        }
    }

    # Keep the parameters that the test needs, each a plain number
    set values [dict create]
    foreach name [dict get $spec params] {
        if {![dict exists $params $name]} {
            error "no parameter $name in [join $names {, }]"
        }
        set param [dict get $params $name]
        dict set values $name [spiceNumber [dict get $param value] "parameter $name on [dict get $param where]"]
    }

    # Allow each pick to read leaves, earlier picks, those parameters and vdd only
    set earlier {}
    dict for {key pick} $picks {
        foreach token [regexp -all -inline {[A-Za-z_]\w*|[0-9.]+(?:[eE][-+]?\d+)?[A-Za-z]*} [dict get $pick expression]] {
            set token [string tolower $token]
            if {![regexp {^[a-z_]} $token] || $token in {max min abs vdd} || [dict exists $leaves $token]
                    || $token in $earlier || [dict exists $values $token]} {
                continue
            }
            error "the pick [dict get $pick name] on [dict get $pick where] reads $token, which is no measure, earlier pick or parameter of the test"
        }
        lappend earlier $key
    }

    # Give every group at least one leaf
    dict for {file groups} [dict get $spec groups] {
        foreach group [dict keys $groups] {
            if {$group ni [dict values $leaves]} {
                error "no measure of the group $group in [join $names {, }]"
            }
        }
    }

    return [dict create leaves $leaves picks $picks params $params values $values]
}

# Work out the figure of a pick from its leaves' values
proc expected {direction conversion values params} {
    switch -- $direction {
        max {set worst [tcl::mathfunc::max {*}$values]}
        min {set worst [tcl::mathfunc::min {*}$values]}
        magnitude {set worst [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]}
        default {error "unknown direction $direction"}
    }
    switch -- $conversion {
        value {return $worst}
        percent {return [expr {$worst / $::vdd * 100}]}
        recovery {return [expr {($worst - [dict get $params clock]) * 1e12}]}
        ps {return [expr {$worst * 1e12}]}
        microamps {return [expr {$worst * 1e6}]}
    }
    error "unknown conversion $conversion"
}

# Score a value in its direction, the worst the highest
proc badness {direction value} {
    switch -- $direction {
        max {return $value}
        min {return [expr {-$value}]}
        magnitude {return [expr {abs($value)}]}
    }
    error "unknown direction $direction"
}

# Evaluate a family's value at a rank, with the deck's parameters in scope
proc familyValue {expression rank params} {
    dict with params {}
    expr $expression
}

# Check the figures of one printed log against the picks that the test expects
proc readFigures {text names where} {
    lace::spice::measures $text $names $where
}

# Run a deck's picks on values of the test's choosing and list every figure that is not the worst
proc runPicks {deck paths} {
    set spec [dict get $::specs $deck]
    set read [readDeck $spec $paths]
    set leaves [dict get $read leaves]
    set picks [dict get $read picks]
    set params [dict get $read values]

    # Place each leaf in its family, and each pick in the family of its groups
    set members [dict create]
    set directions [dict create]
    set homes [dict create]
    dict for {family definition} [dict get $spec families] {
        lassign $definition direction expression groups
        dict set directions $family $direction
        dict set members $family {}
        foreach group $groups {
            dict set homes $group $family
        }
        dict for {leaf group} $leaves {
            if {$group in $groups} {
                dict lappend members $family $leaf
            }
        }
    }
    dict for {leaf group} $leaves {
        if {![dict exists $homes $group]} {
            error "the group $group of $leaf is in no family of the test"
        }
    }
    set reads [dict create]
    dict for {name definition} [dict get $spec picks] {
        lassign $definition direction groups
        set families [lsort -unique [lmap group $groups {dict get $homes $group}]]
        if {[llength $families] != 1 || [dict get $directions [lindex $families 0]] ne $direction} {
            error "the pick $name must read one family of its own direction"
        }
        dict set reads $name [dict keys [dict filter $leaves script {leaf group} {expr {$group in $groups}}]]
    }

    # Give the extreme to each leaf of a family in turn, the others ranked behind it in a rotation
    set count [tcl::mathfunc::max {*}[lmap {family list} $members {llength $list}]]
    set runs {}
    for {set run 0} {$run < $count} {incr run} {
        set values [dict create]
        dict for {family list} $members {
            set expression [lindex [dict get $spec families $family] 1]
            set size [llength $list]
            foreach leaf $list index [lsearch -all $list *] {
                set rank [expr {($index - $run) % $size}]
                dict set values $leaf [format %.12g [familyValue $expression $rank $params]]
            }
        }
        lappend runs $values
    }

    # Write one deck a run: the leaves as fixed values, then the deck's own parameters and picks
    set folder [file join $::work $deck]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set decks {}
    set run 0
    foreach values $runs {
        set lines [list "* LACE picks of $deck, run $run" ".param vdd=$::vdd"]
        foreach name [dict get $spec params] {
            lappend lines [dict get $read params $name line]
        }
        lappend lines "vpick pick 0 1" "rpick pick 0 1k"
        dict for {leaf value} $values {
            lappend lines ".meas tran $leaf param='$value'"
        }
        dict for {key pick} $picks {
            lappend lines [dict get $pick line]
        }
        lappend lines ".tran 1p 10p" .control run "echo $::lace::spice::endMark" quit .endc .end
        set path [file join $folder run$run.sp]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        lappend decks $path
        incr run
    }
    puts "  running the picks of [join [lmap path $paths {file tail $path}] { and }] in $count decks"
    set texts [lace::spice::run $decks]

    # Compare every printed figure with the worst of the leaves it must read
    set names [dict keys [dict get $spec picks]]
    set wrong {}
    set winners [dict create]
    set run 0
    foreach values $runs text $texts {
        set figures [readFigures $text $names "$deck run $run"]
        dict for {name definition} [dict get $spec picks] {
            lassign $definition direction groups conversion
            set operands [dict get $reads $name]
            set worst [lindex $operands 0]
            foreach leaf $operands {
                if {[badness $direction [dict get $values $leaf]] > [badness $direction [dict get $values $worst]]} {
                    set worst $leaf
                }
            }
            dict lappend winners $name $worst
            set want [expected $direction $conversion [lmap leaf $operands {dict get $values $leaf}] $params]
            set got [dict get $figures $name]
            if {abs($got - $want) > 1e-5 * abs($want)} {
                lappend wrong [format "run %d: %s = %.6g, not %.6g from %s" $run $name $got $want $worst]
            }
        }
        incr run
    }

    # Make sure that every leaf of a pick was its worst in some run
    dict for {name operands} $reads {
        foreach leaf $operands {
            if {$leaf ni [dict get $winners $name]} {
                lappend wrong "$leaf is never the worst of $name"
            }
        }
    }
    return $wrong
}

# List the committed files of a deck
proc benchFiles {deck} {
    lmap file [dict get $::specs $deck files] {file join $::benches $file}
}

# Read a case file
proc caseText {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Picks of the committed decks
test picks-charge-share {each pick of charge_share.sp and sequences.sp reports the worst copy and sequence, whichever it is} -body {
    runPicks charge_share [benchFiles charge_share]
} -result {}

test picks-hold {the hold figures report the lowest Y and the highest output of both states on both copies} -body {
    runPicks hold [benchFiles hold]
} -result {}

test picks-contention {the precharge current is the larger of the two copies} -body {
    runPicks contention [benchFiles contention]
} -result {}

test picks-evaluate {the evaluate figure is the slowest of the three outputs} -body {
    runPicks evaluate [benchFiles evaluate]
} -result {}

# Faulty decks and logs
test picks-swapped {a pick with min in place of max is reported in the run where it differs} -body {
    runPicks hold [list [file join $cases picks_hold_swapped.sp]]
} -result {{run 0: LHGEN4_X1_out_pct = 11.1111, not 18.5185 from lh3_b_out} {run 1: LHGEN4_X1_out_pct = 12.963, not 18.5185 from lh3_a_out} {run 2: LHGEN4_X1_out_pct = 14.8148, not 18.5185 from lh8_b_out} {run 3: LHGEN4_X1_out_pct = 16.6667, not 18.5185 from lh8_a_out} {run 4: LHGEN4_X1_out_pct = 14.8148, not 18.5185 from lh8_b_q4} {run 5: LHGEN4_X1_out_pct = 16.6667, not 18.5185 from lh8_a_q4}}

test picks-missing {a deck without its output figure fails} -body {
    runPicks hold [list [file join $cases picks_hold_missing.sp]]
} -returnCodes error -result {no pick LHGEN4_X1_out_pct in picks_hold_missing.sp}

test picks-garbled {a pick without its quotes cannot be read and fails} -body {
    runPicks hold [list [file join $cases picks_hold_garbled.sp]]
} -returnCodes error -match glob -result {cannot read the measure on line * of picks_hold_garbled.sp: .meas tran LHGEN4_X1_node_pct param=min(*}

test picks-unknown {a pick that reads a copy the deck lacks fails} -body {
    runPicks hold [list [file join $cases picks_hold_unknown.sp]]
} -returnCodes error -match glob -result {the pick LHGEN4_X1_out_pct on line * of picks_hold_unknown.sp reads lh8_c_q4, which is no measure, earlier pick or parameter of the test}

test picks-extra {a pick that the test does not know fails} -body {
    runPicks hold [list [file join $cases picks_hold_extra.sp]]
} -returnCodes error -match glob -result {the pick LHGEN4_X1_q4_out_pct on line * of picks_hold_extra.sp is not one that the test checks}

test picks-ngspice-failed {a pick that ngspice cannot compute fails} -body {
    runPicks hold [list [file join $cases picks_hold_unbalanced.sp]]
} -returnCodes error -match glob -result {ngspice failed in hold run 0: *lhgen4_x1_out_pct*failed*}

test picks-no-figure {a log without the output figure fails} -body {
    readFigures [caseText picks_no_figure.log.txt] {LHGEN4_X1_node_pct LHGEN4_X1_out_pct} picks_no_figure
} -returnCodes error -result {measurement LHGEN4_X1_out_pct is missing from picks_no_figure}

test picks-cut-log {a log that stops before the end of the deck fails} -body {
    readFigures [caseText picks_cut.log.txt] {LHGEN4_X1_node_pct LHGEN4_X1_out_pct} picks_cut
} -returnCodes error -result {ngspice failed in picks_cut: the log does not reach the end of the deck}

test picks-no-ngspice {without ngspice on PATH the picks cannot be checked and fail} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    runPicks hold [benchFiles hold]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {ngspice is not on PATH}

file delete -force $work
cleanupTests
