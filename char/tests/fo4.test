# Fanout-of-4 bound

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project char fo4.tcl]

set work [file join $scratch fo4]
file delete -force $work
file mkdir $work
set pct [dict get $defaults -pct]
set original [lace::liberty::cell [lace::liberty::read [file join $cases distinct.lib]] INV_X1]
set capacitance 3e-15
puts "fanout-of-4 bound: $pct%"

# Make up the chain's measurements from the original tables, at input slews between grid points
proc measured {} {
    set timing [lace::liberty::timing $::original A Y]
    set load [expr {$::fanout * $::capacitance}]
    set values {}
    foreach {edge output slew} {rise fall 33e-12 fall rise 47e-12} {
        dict set values in_$edge $slew
        foreach {name form} [list delay cell_$output out ${output}_transition] {
            lassign [lace::liberty::table [lindex [lace::liberty::groups $timing $form] 0]] index1 index2 rows
            dict set values ${name}_$edge [expr {[lace::table::at $index1 $index2 $rows [expr {$slew / 1e-9}] [expr {$load / 1e-12}]] * 1e-9}]
        }
    }
    return $values
}

# Compare a Liberty with the named tables scaled against the measurements at the script's bound
# Gives the delay and slew error of each output edge, and the misses.
proc judge {kinds factor} {
    set path [scratchFile fo4/scaled.lib [scaleTables [caseText distinct.lib] $kinds $factor]]
    set cell [lace::liberty::cell [lace::liberty::read $path] INV_X1]
    lassign [compare $cell $::capacitance [measured] $::pct] lines misses
    set errors [lmap line $lines {list [lindex $line 0] [format %+.1f [lindex $line 5]] [format %+.1f [lindex $line 8]]}]
    puts "  $kinds times $factor: $errors, $misses misses"
    return [list $errors $misses]
}

test fo4-1 "the script's bound is 12%" {
    set pct
} 12

test fo4-2 "the unscaled Liberty agrees with the chain" {
    judge {cell_rise cell_fall} 1
} {{{{Y fall} +0.0 +0.0} {{Y rise} +0.0 +0.0}} 0}

test fo4-3 "delays 1.11 times the chain's pass" {
    judge {cell_rise cell_fall} 1.11
} {{{{Y fall} +11.0 +0.0} {{Y rise} +11.0 +0.0}} 0}

test fo4-4 "delays 1.13 times the chain's fail" {
    judge {cell_rise cell_fall} 1.13
} {{{{Y fall} +13.0 +0.0} {{Y rise} +13.0 +0.0}} 2}

test fo4-5 "delays 0.89 times the chain's pass and 0.87 times fail" {
    list [lindex [judge {cell_rise cell_fall} 0.89] 1] [lindex [judge {cell_rise cell_fall} 0.87] 1]
} {0 2}

test fo4-6 "slews 1.11 times the chain's pass and 1.13 times fail" {
    list [lindex [judge {rise_transition fall_transition} 1.11] 1] [lindex [judge {rise_transition fall_transition} 1.13] 1]
} {0 2}

test fo4-7 "a missing Liberty fails the script" {
    set outcome [script fo4.tcl -netlists $cases -lib [file join $work nowhere] -work $work -corners typ_1p20V_25C]
    puts "  [lindex [split [lindex $outcome 1] \n] 0]"
    list [lindex $outcome 0] [regexp {fo4 FAIL: no Liberty file} [lindex $outcome 1]]
} {1 1}

test fo4-8 "a garbled Liberty fails the script" {
    set outcome [script fo4.tcl -netlists $cases -lib [file join $cases garbled] -work $work -corners typ_1p20V_25C]
    puts "  [lindex [split [lindex $outcome 1] \n] 0]"
    list [lindex $outcome 0] [regexp {fo4 FAIL: .*unexpected} [lindex $outcome 1]]
} {1 1}

set usage "usage: tclsh char/fo4.tcl ?-netlists DIR? ?-work DIR? ?-lib DIR? ?-corners NAMES? ?-pct P?"

test fo4-9 "an unknown option stops the script with its usage" {
    scriptStatus fo4.tcl -netlists $cases -speed 2
} [list 2 $usage]

test fo4-10 "an option without its value stops the script with its usage" {
    scriptStatus fo4.tcl -netlists $cases -pct
} [list 2 $usage]

test fo4-11 "a stray word stops the script with its usage" {
    scriptStatus fo4.tcl INV_X1
} [list 2 $usage]

cleanupTests
