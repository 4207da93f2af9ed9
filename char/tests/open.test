# Open-list tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set keys {miss:inv_x1:kit_capacitance miss:inv_x1:kit_rise_delay miss:inv_x1:kit_fall_delay}
set owned miss:inv_x1:kit_*

proc reconcile {name missed} {
    lace::reconcile [file join $::cases $name] $::owned $::keys $missed
}

test open-rows {the rows under a pattern are found by key, comments and other rows are not} -body {
    list [lace::rows [file join $cases pending_two.txt] $owned] [lace::rows [file join $cases pending_one.txt] $owned] \
        [lace::rows [file join $cases pending_one.txt] plan:*]
} -result {{miss:inv_x1:kit_rise_delay miss:inv_x1:kit_fall_delay} miss:inv_x1:kit_rise_delay {}}

test open-exact {the misses that are exactly the listed keys pass} -body {
    list [reconcile pending_two.txt {miss:inv_x1:kit_rise_delay miss:inv_x1:kit_fall_delay}] \
        [reconcile pending_two.txt {miss:inv_x1:kit_fall_delay miss:inv_x1:kit_rise_delay}] \
        [reconcile pending_one.txt miss:inv_x1:kit_rise_delay]
} -result {{} {} {}}

test open-other-misses {one figure listed and another missing fails, whichever is listed} -body {
    list [catch {reconcile pending_one.txt {miss:inv_x1:kit_rise_delay miss:inv_x1:kit_fall_delay}} first] $first \
        [catch {reconcile pending_one.txt {miss:inv_x1:kit_fall_delay miss:inv_x1:kit_rise_delay}} second] $second
} -match glob -result {1 {miss:inv_x1:kit_fall_delay misses and is not in *pending_one.txt} 1 {miss:inv_x1:kit_fall_delay misses and is not in *pending_one.txt}}

test open-stale {a listed figure that meets its bound fails} -body {
    reconcile pending_two.txt miss:inv_x1:kit_rise_delay
} -returnCodes error -match glob -result {miss:inv_x1:kit_fall_delay meets its bound, so it must leave *pending_two.txt}

test open-nothing-missed {no miss and a listed row fails} -body {
    reconcile pending_one.txt {}
} -returnCodes error -match glob -result {miss:inv_x1:kit_rise_delay meets its bound, so it must leave *}

test open-no-miss-no-row {no miss and no row passes} -body {
    lace::reconcile [file join $cases pending_one.txt] miss:sizing:stage_model:* {miss:sizing:stage_model:INVHS_X1} {}
} -result {}

test open-stray {an owned row that names no figure fails, even beside a true miss} -body {
    reconcile pending_stray.txt miss:inv_x1:kit_rise_delay
} -returnCodes error -match glob -result {miss:inv_x1:kit_delay in *pending_stray.txt names no figure of this check}

test open-unknown-miss {a miss that is no figure of the check fails} -body {
    reconcile pending_one.txt miss:inv_x1:kit_slew
} -returnCodes error -result {the miss miss:inv_x1:kit_slew is not a figure of this check}

test open-bare {a row without a reason fails} -body {
    reconcile pending_bare.txt miss:inv_x1:kit_rise_delay
} -returnCodes error -match glob -result {the row miss:inv_x1:kit_rise_delay in *pending_bare.txt gives no reason}

test open-missing {a missing open list fails} -body {
    reconcile no_such.txt miss:inv_x1:kit_rise_delay
} -returnCodes error -match glob -result {no open list *no_such.txt}

cleanupTests
