# Charge-sharing search on LHGEN4_X1

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char lace.tcl]
source [file join $here lib search.tcl]

proc usage {} {
    puts stderr "usage: tclsh benches/search.tcl -corner NAME -netlists DIR -keeper LABEL ?-count N? ?-seed N? ?-jobs N? ?-work DIR? -out FILE"
    exit 2
}

lassign [lace::options [dict create -corner "" -netlists "" -keeper "" -count 300 -seed 1 -jobs 4 -work build/search -out ""] $argv] settings names
if {[llength $names]} {
    usage
}
dict with settings {}
foreach option {-corner -netlists -keeper -out} {
    if {[dict get $settings $option] eq ""} {
        usage
    }
}

set failed [catch {
    set corner [lace::corner::get ${-corner}]
    set vdd [dict get $corner vdd]
    lace::spice::limit ${-jobs}
    set sequences [lace::search::sequences ${-count} ${-seed}]
    set work [file join ${-work} ${-corner}_${-keeper}]
    puts "search: ${-count} sequences from seed ${-seed}, ${-keeper} keeper, ${-corner}"

    # Run each sequence alone and find the moment of the lowest Y of each copy
    set decks {}
    set index 0
    foreach sequence $sequences {
        lappend decks [lace::spice::write [file join $work alone $index] alone [lace::search::deck $sequence $corner ${-netlists} {}]]
        incr index
    }
    set alone {}
    foreach text [lace::spice::run $decks] deck $decks {
        lappend alone [lace::search::figures $text $vdd $deck]
    }

    # Run it again with each copy's neighbour falling at that moment
    set decks {}
    set index 0
    foreach sequence $sequences figures $alone {
        set moments [dict create]
        foreach copy $lace::search::copies {
            dict set moments $copy [dict get $figures $copy at_ps]
        }
        lappend decks [lace::spice::write [file join $work near $index] near [lace::search::deck $sequence $corner ${-netlists} $moments]]
        incr index
    }
    set rows {}
    set index 0
    foreach text [lace::spice::run $decks] deck $decks sequence $sequences figures $alone {
        set near [lace::search::figures $text $vdd $deck]
        foreach copy $lace::search::copies {
            lappend rows [dict create index $index copy $copy sequence $sequence \
                at_ps [dict get $figures $copy at_ps] alone_pct [dict get $figures $copy low_pct] \
                low_pct [dict get $near $copy low_pct] out_pct [dict get $near $copy out_pct] \
                recovery_ps [dict get $near $copy recovery_ps]]
        }
        incr index
    }

    # Write every row and name the worst
    file mkdir [file dirname ${-out}]
    lace::search::writeRows ${-out} $rows "Written by benches/search.tcl -corner ${-corner} -keeper ${-keeper} -count ${-count} -seed ${-seed}"
    foreach column {low_pct recovery_ps out_pct} {
        set row [lindex $rows [lace::search::worst $rows $column]]
        puts "search: worst $column [format %.4g [dict get $row $column]] from sequence [dict get $row index] on [dict get $row copy]: [dict get $row sequence]"
    }
} message]
if {$failed} {
    puts stderr "search FAIL: $message"
    exit 1
}
puts "search: wrote ${-out}"
