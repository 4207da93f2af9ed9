# Search for the worst charge sharing of LHGEN4_X1

namespace eval lace::search {
    variable pins {A0 B0 A1 B1 A2 B2 A3 B3}
    variable arrivals {0 50 100}
    variable copies {bit3 bit8}

    # Two cycles as in benches/charge_share.sp, in ns
    variable ramp 0.166667
    variable firstClock [expr {1.0 + $ramp / 2}]
    variable secondClock [expr {4.0 + $ramp / 2}]
    variable early 3.225
    variable late 3.925
    variable edge 0.050
    variable window 0.400
    variable last 6.9
    variable stop 7.0
    variable coupling 4f

    # Columns of the results file, and the folder of the bench loads
    variable columns {index copy sequence at_ps alone_pct low_pct out_pct recovery_ps}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Draw one state per input: rise in the first evaluate, fall in the precharge, rise in the second
#   A rise is its delay in ps after CLK at 50%, a fall is e (early) or l (late), and - is no edge.
proc lace::search::draw {} {
    variable pins
    variable arrivals
    set sequence {}
    foreach pin $pins {
        set first [expr {rand() < 0.5 ? "-" : [Pick $arrivals]}]
        set fall -
        set second -
        if {$first ne "-"} {
            set fall [Pick {- e l}]
        }
        if {$first eq "-" || $fall ne "-"} {
            set second [expr {rand() < 0.5 ? "-" : [Pick $arrivals]}]
        }
        lappend sequence $first/$fall/$second
    }
    return $sequence
}

proc lace::search::Pick {choices} {
    return [lindex $choices [expr {int(rand() * [llength $choices])}]]
}

# Draw a count of distinct sequences that keep the input rule, from a fixed seed
proc lace::search::sequences {count seed} {
    if {![string is integer -strict $count] || $count < 1} {
        error "the count must be a positive whole number, not \"$count\""
    }
    if {![string is integer -strict $seed]} {
        error "the seed must be a whole number, not \"$seed\""
    }
    expr {srand($seed)}
    set drawn {}
    set seen [dict create]
    set tries 0
    while {[llength $drawn] < $count} {
        if {[incr tries] > 1000 * $count} {
            error "only [llength $drawn] distinct sequences found in $tries draws"
        }
        set sequence [draw]
        if {[dict exists $seen $sequence] || [llength [problems $sequence]]} {
            continue
        }
        dict set seen $sequence 1
        lappend drawn $sequence
    }
    return $drawn
}

# Reasons why a sequence breaks the input rule or the search's terms, empty when it keeps them
proc lace::search::problems {sequence} {
    variable pins
    variable arrivals
    set found {}
    if {[llength $sequence] != [llength $pins]} {
        return [list "a sequence needs [llength $pins] inputs, not [llength $sequence]"]
    }
    set final {}
    set rises 0
    foreach pin $pins state $sequence {
        set fields [split $state /]
        if {[llength $fields] != 3} {
            lappend found "$pin: \"$state\" is not first/fall/second"
            continue
        }
        lassign $fields first fall second
        if {$first ni [concat - $arrivals] || $second ni [concat - $arrivals] || $fall ni {- e l}} {
            lappend found "$pin: \"$state\" holds an unknown edge"
            continue
        }
        if {$first eq "-" && $fall ne "-"} {
            lappend found "$pin falls in the precharge without having risen"
        }
        if {$first ne "-" && $fall eq "-" && $second ne "-"} {
            lappend found "$pin rises in the second evaluate while it is still high"
        }
        set high [expr {($first ne "-" && $fall eq "-") || $second ne "-"}]
        dict set final $pin $high
        incr rises [expr {$second ne "-"}]
    }
    if {[llength $found]} {
        return $found
    }
    if {!$rises} {
        lappend found "no input rises in the second evaluate"
    }
    dict with final {}
    if {($A0 && $B0) || ($A1 && $B1) || (($A1 || $B1) && $A2 && $B2) || (($A1 || $B1) && ($A2 || $B2) && $A3 && $B3)} {
        lappend found "the second evaluate ends with a path to ground"
    }
    return $found
}

# Piecewise-linear source of one input, each edge centred on its moment; vdd may be a number or {vdd}
proc lace::search::wave {state vdd} {
    variable firstClock
    variable secondClock
    variable early
    variable late
    variable edge
    lassign [split $state /] first fall second
    set points [list 0 0]
    set half [expr {$edge / 2}]
    if {$first ne "-"} {
        set at [expr {$firstClock + $first / 1000.0}]
        lappend points [expr {$at - $half}] 0 [expr {$at + $half}] $vdd
        if {$fall ne "-"} {
            set at [expr {$fall eq "e" ? $early : $late}]
            lappend points [expr {$at - $half}] $vdd [expr {$at + $half}] 0
        }
    }
    if {$second ne "-"} {
        set at [expr {$secondClock + $second / 1000.0}]
        lappend points [expr {$at - $half}] 0 [expr {$at + $half}] $vdd
    }
    set text {}
    foreach {time value} $points {
        lappend text [format %.4fn $time] [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
    }
    return "pwl([join $text])"
}

# One deck of a sequence on both load copies; a neighbour falls at each copy's moment, or never
proc lace::search::deck {sequence corner netlists moments} {
    variable pins
    variable ramp
    variable secondClock
    variable window
    variable edge
    variable last
    variable stop
    variable coupling
    variable root
    set vdd [dict get $corner vdd]
    set lines [list "* LACE charge-sharing search: $sequence" [lace::corner::header $corner]]
    foreach cell {LHGEN4_X1 INVHS_X1} {
        set path [file normalize [file join $netlists $cell.spice]]
        if {![file exists $path]} {
            error "no extracted netlist $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".include \"[file join $root loads.sp]\""
    set clockWave [format "pwl(0 0 1n 0 %.6fn %s 3n %s %.6fn 0 4n 0 %.6fn %s %.1fn %s)" \
        [expr {1 + $ramp}] $vdd $vdd [expr {3 + $ramp}] [expr {4 + $ramp}] $vdd $stop $vdd]
    lappend lines "vvdd vdd 0 $vdd" "vclk clk 0 $clockWave"
    foreach pin $pins state $sequence {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [wave $state $vdd]"
    }
    lappend lines [format "vmark mark 0 pwl(0 0 %.4fn 0 %.4fn %s)" $secondClock [expr {$secondClock + 0.001}] $vdd]
    lappend lines [format "vlast last 0 pwl(0 0 %.3fn 0 %.3fn %s)" $last [expr {$last + 0.001}] $vdd]
    set inputs [string tolower [join $pins]]
    lappend lines "xbit3 $inputs clk y3 h3 vdd vdd 0 stage1_bit3" \
        "xbit8 $inputs clk y8 h8 q8 vdd vdd 0 stage1_bit8"
    foreach copy {3 8} {
        set name bit$copy
        if {[dict exists $moments $name]} {
            set at [expr {$secondClock + [dict get $moments $name] / 1000.0}]
            lappend lines [format "vnear$copy near$copy 0 pwl(0 %s %.4fn %s %.4fn 0)" $vdd [expr {$at - $edge / 2}] $vdd [expr {$at + $edge / 2}]]
        } else {
            lappend lines "vnear$copy near$copy 0 $vdd"
        }
        lappend lines "cnear$copy near$copy y$copy $coupling" \
            "bmon$copy mon$copy 0 v=max(min(v(y$copy),v(mark)),v(last))"
    }
    set from [format %.4fn $secondClock]
    set to [format %.4fn [expr {$secondClock + $window}]]
    lappend lines ".option noinit" .control [format "tran 1p %.1fn" $stop]
    foreach copy {3 8} {
        lappend lines "meas tran at$copy min_at v(y$copy) from=$from to=$to" \
            "meas tran low$copy min v(y$copy) from=4n to=${stop}n" \
            "meas tran out$copy max v(h$copy) from=4n to=${stop}n" \
            "meas tran back$copy when v(mon$copy)=[format %.6g [expr {0.9 * $vdd}]] rise=last"
    }
    lappend lines "meas tran q8 max v(q8) from=4n to=${stop}n"
    lappend lines "echo $::lace::spice::endMark" quit .endc .end
    return [join $lines \n]
}

# Figures of each copy from one log, in ps after CLK and in % of VDD
proc lace::search::figures {text vdd where} {
    variable secondClock
    set values [lace::spice::measures $text {at3 low3 out3 back3 at8 low8 out8 back8 q8} $where]
    dict with values {}
    set result {}
    foreach copy {3 8} output [list $out3 [expr {max($out8, $q8)}]] {
        dict set result bit$copy [dict create \
            at_ps [expr {([set at$copy] * 1e9 - $secondClock) * 1000}] \
            low_pct [expr {[set low$copy] / $vdd * 100}] \
            out_pct [expr {$output / $vdd * 100}] \
            recovery_ps [expr {([set back$copy] * 1e9 - $secondClock) * 1000}]]
    }
    return $result
}

# Index of the worst row by one column: least for lows, greatest for the rest; the first wins a tie
proc lace::search::worst {rows column} {
    if {![llength $rows]} {
        error "no row to pick the worst $column from"
    }
    set least [string match low* $column]
    set values {}
    set index 0
    foreach row $rows {
        if {![dict exists $row $column]} {
            error "row $index has no $column"
        }
        set value [dict get $row $column]
        if {![string is double -strict $value]} {
            error "row $index has $column = \"$value\", not a number"
        }
        lappend values [expr {$least ? -$value : $value}]
        incr index
    }
    return [lace::table::largest $values]
}

proc lace::search::writeRows {path rows title} {
    variable columns
    set lines [list "# $title" [join $columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            lappend fields [expr {[string is double -strict $value] && $column ni {index copy sequence} ? [format %.4g $value] : $value}]
        }
        lappend lines [join $fields ,]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a results file back, failing on a row that does not fit the columns
proc lace::search::readRows {path} {
    variable columns
    variable copies
    if {![file exists $path]} {
        error "no search results $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set rows {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne [join $columns ,]} {
                error "$path does not start with the header [join $columns ,]"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path row $number has [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns value $fields {
            if {$column ni {copy sequence} && ![string is double -strict $value]} {
                error "$path row $number: $column \"$value\" is not a number"
            }
            dict set row $column $value
        }
        if {[dict get $row copy] ni $copies} {
            error "$path row $number: unknown copy [dict get $row copy]"
        }
        if {[llength [problems [dict get $row sequence]]]} {
            error "$path row $number: [lindex [problems [dict get $row sequence]] 0]"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no result"
    }
    return $rows
}
