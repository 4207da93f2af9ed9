# Page and bench lines of the charge-sharing search

# Worst sequences of the sets for the bench: by lowest Y and by recovery in each set, each sequence once
#   sets is a dict of CORNER_KEEPER to rows. Returns a list of dicts with the sequence, its index and why it was picked.
proc lace::search::picks {sets} {
    set chosen {}
    set order {}
    dict for {label rows} $sets {
        foreach {column words} {low_pct "lowest Y" recovery_ps "latest recovery"} {
            set row [lindex $rows [worst $rows $column]]
            set index [dict get $row index]
            set reason "$words, $label ([format %.4g [dict get $row $column]] on [dict get $row copy])"
            if {[dict exists $chosen $index]} {
                dict update chosen $index pick {
                    dict lappend pick reasons $reason
                }
                continue
            }
            lappend order $index
            dict set chosen $index [dict create index $index sequence [dict get $row sequence] reasons [list $reason]]
        }
    }
    return [lmap index $order {dict get $chosen $index}]
}

# The moment of the lowest Y of one sequence and copy in one set, in ps after CLK
proc lace::search::moment {rows index copy} {
    foreach row $rows {
        if {[dict get $row index] == $index && [dict get $row copy] eq $copy} {
            return [dict get $row at_ps]
        }
    }
    error "no row for sequence $index on $copy"
}

# Check that each set is named CORNER_intact or CORNER_halved and that all ran the same sequences
proc lace::search::Sets {sets} {
    if {![dict size $sets]} {
        error "no search results"
    }
    set reference {}
    dict for {label rows} $sets {
        if {![regexp {^(\w+)_(intact|halved)$} $label -> corner keeper]} {
            error "\"$label\" is not CORNER_intact or CORNER_halved"
        }
        lace::corner::get $corner
        set list [lmap row $rows {list [dict get $row index] [dict get $row copy] [dict get $row sequence]}]
        if {$reference eq ""} {
            set reference $list
        } elseif {$list ne $reference} {
            error "$label ran other sequences than [lindex [dict keys $sets] 0]"
        }
    }
}

# Lines for benches/charge_share.sp: each picked sequence on both copies, the neighbour at the intact cell's moment
proc lace::search::benchText {sets title} {
    variable pins
    variable secondClock
    variable edge
    Sets $sets
    foreach corner {slow_1p08V_125C typ_1p20V_25C} {
        if {![dict exists $sets ${corner}_intact]} {
            error "the bench needs the intact set at $corner"
        }
    }
    set lines [list "* $title" "" "* The neighbour falls at each copy's own moment, which differs by corner"]
    lappend lines ".param search_slow={vdd < 1.14}"
    set number 0
    set figures [dict create]
    foreach pick [picks $sets] {
        incr number
        set name s$number
        lappend lines "" "* Sequence [dict get $pick index]: [dict get $pick sequence]" "*   [join [dict get $pick reasons] {; }]"
        foreach pin $pins state [dict get $pick sequence] {
            set node ${name}_[string tolower $pin]
            lappend lines "v$node $node 0 [wave $state {{vdd}}]"
        }
        set inputs [lmap pin $pins {string cat ${name}_ [string tolower $pin]}]
        foreach copy {3 8} {
            set at {}
            foreach corner {slow_1p08V_125C typ_1p20V_25C} {
                lappend at [format %.4fn [expr {$secondClock + [moment [dict get $sets ${corner}_intact] [dict get $pick index] bit$copy] / 1000.0}]]
            }
            set node ${name}_$copy
            lappend lines ".param ${node}_at={search_slow ? [lindex $at 0] : [lindex $at 1]}"
            lappend lines [format "v${node}_near ${node}_near 0 pwl(0 {vdd} {${node}_at-%gp} {vdd} {${node}_at+%gp} 0)" [expr {$edge * 500}] [expr {$edge * 500}]]
            if {$copy == 3} {
                lappend lines "x$node [join $inputs] clk ${node}_y ${node}_h4 vdd vdd 0 stage1_bit3"
            } else {
                lappend lines "x$node [join $inputs] clk ${node}_y ${node}_h4 ${node}_q4 vdd vdd 0 stage1_bit8"
            }
            lappend lines "c${node}_near ${node}_near ${node}_y 4f" "b${node}_mon ${node}_mon 0 v=max(min(v(${node}_y),v(mark)),v(last))"
            lappend lines ".meas tran ${node}_out max v(${node}_h4) from=4n to=7n"
            dict lappend figures out$copy ${node}_out
            if {$copy == 8} {
                lappend lines ".meas tran ${node}_q4 max v(${node}_q4) from=4n to=7n"
                dict lappend figures q4 ${node}_q4
            }
            lappend lines ".meas tran ${node}_back when v(${node}_mon)='0.9*vdd' rise=last" ".meas tran ${node}_low min v(${node}_y) from=4n to=7n"
            dict lappend figures back$copy ${node}_back
            dict lappend figures low$copy ${node}_low
        }
    }
    lappend lines "" "* Worst of the searched sequences on each copy"
    foreach name {out3 out8 q4 back3 back8 low3 low8} {
        lappend lines ".meas tran searched_$name param='[Nest [expr {[string match low* $name] ? "min" : "max"}] [dict get $figures $name]]'"
    }
    return [join $lines \n]\n
}

# A nested call of a two-argument function over a list of names
proc lace::search::Nest {function names} {
    set text [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set text "$function\($text,$name\)"
    }
    return $text
}

# The page of the search: every set's worst figures and the sequences picked for the bench
proc lace::search::markdown {sets run} {
    variable pins
    Sets $sets
    set lines [list "<!-- Generated by benches/report.tcl (make search); do not edit -->" "# Charge-sharing search on LHGEN4_X1" ""]
    lappend lines "The search draws two-cycle input sequences of LHGEN4_X1 under the input rule and runs each one on the extracted cell with the bit 3 and bits 8 to 11 loads of benches/loads.sp, first alone and then with a neighbour that falls rail to rail in 50 ps through 4 fF onto Y at the moment where the sequence alone leaves Y lowest within the first 400 ps of the second evaluate. benches/README.md gives the notation and the timing." ""
    lappend lines "Run: $run" ""
    lappend lines "## Worst figures of each set" ""
    lappend lines "| corner | keeper | sequences | lowest Y (% of VDD) | latest recovery (ps) | highest static-half output (% of VDD) |" "| --- | --- | --- | --- | --- | --- |"
    dict for {label rows} $sets {
        regexp {^(\w+)_(intact|halved)$} $label -> corner keeper
        set cells {}
        foreach column {low_pct recovery_ps out_pct} {
            set row [lindex $rows [worst $rows $column]]
            lappend cells "[format %.4g [dict get $row $column]] (sequence [dict get $row index], [dict get $row copy])"
        }
        set count [llength [lsort -unique [lmap row $rows {dict get $row index}]]]
        lappend lines "| $corner | $keeper | $count | [join $cells { | }] |"
    }
    lappend lines "" "## Sequences in the bench" ""
    lappend lines "Each input reads first/fall/second: its rise in the first evaluate (ps after CLK at 50%), its fall in the precharge (e early, l late) and its rise in the second evaluate, with - for no edge." ""
    lappend lines "| sequence | [join $pins { | }] | picked as |" "| --- |[string repeat { --- |} [llength $pins]] --- |"
    foreach pick [picks $sets] {
        lappend lines "| [dict get $pick index] | [join [dict get $pick sequence] { | }] | [join [dict get $pick reasons] {; }] |"
    }
    return [join $lines \n]\n
}
