# Effort fit, table reader and bounds

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $project tests cases sizing]
source [file join $project char lace.tcl]
source [file join $project sizing lib effort.tcl]

proc rounded {values} {
    return [lmap value $values {format %.6f $value}]
}

test effort-1 "a fit finds a known line" {
    rounded [lace::effort::fit {1 2 3 4 6} {26.3 41.0 55.7 70.4 99.8}]
} {14.700000 11.600000 0.000000}

test effort-2 "deviations that leave the line alone show in the residual" {
    rounded [lace::effort::fit {1 2 3 4 6} {4 3 8 9 13}]
} {2.000000 1.000000 2.000000}

test effort-3 "the inverter's mean g is one and FO4 is tau times four plus p" {
    set table [lace::effort::read [file join $cases good.txt]]
    set tau [dict get $table tau typ_1p20V_25C tau]
    list [dict get $table effort typ_1p20V_25C inv A mean g] \
        [format %.2f [expr {$tau * (4 + [dict get $table effort typ_1p20V_25C inv A mean p])}]] \
        [format %.2f [dict get $table tau typ_1p20V_25C fo4]]
} {1.0 70.40 70.40}

test effort-4 "the worst pin is picked with the greater g first" {
    set table {effort {typ_1p20V_25C {nand2 {A {mean {g 1.31 p 1.19}} B {mean {g 1.22 p 0.97}}}}}}
    list [lace::effort::worst $table typ_1p20V_25C nand2 mean] [lace::effort::get $table typ_1p20V_25C nand2 mean]
} {A {1.31 1.19}}

test effort-5 "the worst pin is picked with the greater g second" {
    set table {effort {typ_1p20V_25C {nor2 {A {rise {g 1.50 p 1.25}} B {rise {g 1.57 p 1.37}}}}}}
    list [lace::effort::worst $table typ_1p20V_25C nor2 rise] [lace::effort::get $table typ_1p20V_25C nor2 rise]
} {B {1.57 1.37}}

test effort-6 "a missing table fails" -body {
    lace::effort::read [file join $cases absent.txt]
} -returnCodes error -match glob -result {no effort table *absent.txt}

test effort-7 "a garbled row fails" -body {
    lace::effort::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 11: garbled effort row of 9 fields, not 10}

test effort-8 "a missing edge fails" -body {
    lace::effort::read [file join $cases no_edge.txt]
} -returnCodes error -match glob -result {*no mean effort for nor2 B at slow_1p08V_125C}

test effort-9 "a value that is no number fails" -body {
    lace::effort::read [file join $cases not_number.txt]
} -returnCodes error -match glob -result {*not_number.txt line 52: "97.O0" is not a number}

test effort-10 "a fitted FO4 just inside 5% of the direct one passes and just past fails" {
    list [lindex [lace::effort::compare fo4 104.99 100.0] 1] [lindex [lace::effort::compare fo4 95.01 100.0] 1] \
        [lindex [lace::effort::compare fo4 105.01 100.0] 1] [lindex [lace::effort::compare fo4 94.99 100.0] 1]
} {1 1 0 0}

test effort-11 "a point just inside 15% of the Liberty passes and just past fails" {
    list [lindex [lace::effort::compare liberty 114.99 100.0] 1] [lindex [lace::effort::compare liberty 85.01 100.0] 1] \
        [lindex [lace::effort::compare liberty 115.01 100.0] 1] [lindex [lace::effort::compare liberty 84.99 100.0] 1]
} {1 1 0 0}

test effort-12 "every stage and side copy drives exactly h copies on the measured pin" {
    set deck [lace::effort::deck [lace::corner::get typ_1p20V_25C] kit.spice {Y A B VDD VSS} nand2 B 3]
    set inputs {}
    set untied 0
    foreach line [split $deck \n] {
        if {[regexp {^x\S+ \S+ (\S+) (\S+) vdd vss sg13g2_nand2_1$} $line -> a b]} {
            incr untied [expr {$a ne "vdd"}]
            dict incr inputs $b
        }
    }
    list $untied [dict get $inputs n0] [lsort -unique [dict values [dict remove $inputs n0]]] [dict size $inputs]
} {0 1 3 17}

cleanupTests
