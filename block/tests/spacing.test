# Dynamic net spacing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests/cases/block]
set work [file join $root build/block/tests/spacing]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
source [file join $root tests/process.tcl]
set tech [file join $env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
file delete -force $work
file mkdir $work

# Run the script on a case, returning its exit code and output
# KLayout picks its DEF reader by the file's suffix, so each case is read through a copy named .def.
proc spacing {case args} {
    set def [file join $::work [file rootname $case]]
    if {[file exists [file join $::cases $case]]} {
        file copy -force [file join $::cases $case] $def
    }
    lassign [exitStatus $::python [file join $::root block/spacing.py] --def $def {*}$args] code output
    puts "  [lindex [split $output \n] end]"
    return [list $code $output]
}

# Give the exit code and the lines that start with each prefix
proc lines {result args} {
    lassign $result code output
    set found [list $code]
    foreach prefix $args {
        set matched {}
        foreach line [split $output \n] {
            if {[string first "spacing: $prefix" $line] == 0} { lappend matched $line }
        }
        lappend found $matched
    }
    return $found
}

proc pair {args} {
    spacing spacing_pair.def.txt --lef $::tech --rule dynamic {*}$args
}

set all {--layer Metal2 --layer Metal3 --layer Metal4}

test spacing-inside {a tapered stretch 0.415 um from another net counts its 1.7 um facing run} -body {
    lines [pair {*}$all] {hn4[0] Metal2:}
} -result {0 {{spacing: hn4[0] Metal2: least 0.415 um at (6.217, 2.100), 1.700 um of wire closer than 0.420 um, rule wires 0.512 um}}}

test spacing-past {a wire 0.425 um or exactly 0.420 um from another net counts no length} -body {
    lines [pair {*}$all] {hn4[1] Metal}
} -result {0 {{spacing: hn4[1] Metal2: least 0.425 um at (3.312, 6.100), 0.000 um of wire closer than 0.420 um, rule wires 0.425 um} {spacing: hn4[1] Metal3: least 0.420 um at (7.100, 7.100), 0.000 um of wire closer than 0.420 um, rule wires 0.420 um} {spacing: hn4[1] Metal4: no wire}}}

test spacing-vias {a net's own via pad is its own metal, and another net's via pad 0.420 um away is found} -body {
    lines [pair {*}$all] {hn4[0] Metal3:} {hn4[1] Metal3:}
} -result {0 {{spacing: hn4[0] Metal3: least 0.455 um at (1.145, 2.000), 0.000 um of wire closer than 0.420 um, rule wires 0.500 um}} {{spacing: hn4[1] Metal3: least 0.420 um at (7.100, 7.100), 0.000 um of wire closer than 0.420 um, rule wires 0.420 um}}}

test spacing-both-sides {a tapered wire 0.3 um from a net on each side counts its 2.2 um once} -body {
    lines [pair {*}$all] {hn4[2] Metal4:}
} -result {0 {{spacing: hn4[2] Metal4: least 0.300 um at (2.000, 10.100), 2.200 um of wire closer than 0.420 um, no rule wire}}}

test spacing-least-layer {the least of a layer is found in the first net on Metal2 and in the second on Metal3} -body {
    lines [pair {*}$all] Metal
} -result {0 {{spacing: Metal2: least 0.415 um (hn4[0]), 1.700 um of wire closer than 0.420 um in 1 of 3 nets, rule wires 0.425 um (hn4[1])} {spacing: Metal3: least 0.420 um (hn4[1]), 0.000 um of wire closer than 0.420 um in 0 of 3 nets, rule wires 0.420 um (hn4[1])} {spacing: Metal4: least 0.300 um (hn4[2]), 2.200 um of wire closer than 0.420 um in 1 of 3 nets, rule wires none}}}

test spacing-least-net {the least of a net is found on its first layer for hn4[0] and on its second for hn4[1]} -body {
    lines [pair {*}$all] {hn4[0]:} {hn4[1]:}
} -result {0 {{spacing: hn4[0]: least 0.415 um (Metal2), 1.700 um of wire closer than the rule, rule wires 0.500 um (Metal3)}} {{spacing: hn4[1]: least 0.420 um (Metal3), 0.000 um of wire closer than the rule, rule wires 0.420 um (Metal3)}}}

test spacing-least-block {the least of the block is found in the last net, and in the first when Metal4 is left out} -body {
    list [lines [pair {*}$all] "3 nets,"] [lines [pair --layer Metal2 --layer Metal3] "3 nets,"]
} -result {{0 {{spacing: 3 nets, least 0.300 um (hn4[2] on Metal4), 3.900 um of wire closer than the rule in 2 of 3 nets, rule wires 0.420 um (hn4[1] on Metal3)}}} {0 {{spacing: 3 nets, least 0.415 um (hn4[0] on Metal2), 1.700 um of wire closer than the rule in 1 of 3 nets, rule wires 0.420 um (hn4[1] on Metal3)}}}}

test spacing-missing-def {a missing DEF fails} -body {
    spacing absent.def.txt --lef $tech --rule dynamic --layer Metal2
} -match glob -result {1 {spacing: missing input */build/block/tests/spacing/absent.def}}

test spacing-missing-lef {a missing LEF fails} -body {
    spacing spacing_pair.def.txt --lef [file join $work absent.lef] --rule dynamic --layer Metal2
} -match glob -result {1 {spacing: missing input */build/block/tests/spacing/absent.lef}}

test spacing-no-rule {a rule that the DEF does not define fails} -body {
    pair --rule absent --layer Metal2
} -result {1 {spacing: the DEF has no non-default rule absent}}

test spacing-layer-outside-rule {a layer on which the rule gives no spacing fails} -body {
    pair --layer Metal5
} -result {1 {spacing: the rule dynamic gives no width and spacing on Metal5}}

test spacing-no-wire {a net of the rule with no wire on the measured layers fails} -body {
    pair --layer Metal4
} -result {1 {spacing: hn4[0] has no wire on Metal4}}

test spacing-array {a via array of a special net is placed element by element, and its second via is found nearest} -body {
    lines [spacing spacing_array.def.txt --lef $tech --rule dynamic --layer Metal2] {hn4[0] Metal2:}
} -result {0 {{spacing: hn4[0] Metal2: least 0.355 um at (2.000, 2.100), 0.210 um of wire closer than 0.420 um, rule wires 0.355 um}}}

test spacing-alone {a rule whose nets have no other net beside them fails} -body {
    lines [spacing spacing_alone.def.txt --lef $tech --rule dynamic --layer Metal2] {no net}
} -result {1 {{spacing: no net of the rule has another net beside it}}}

test spacing-diagonal {a wire that is not straight fails} -body {
    lines [spacing spacing_diagonal.def.txt --lef $tech --rule dynamic --layer Metal2] {the wire}
} -result {1 {{spacing: the wire of hn4[0] from (1000 2000) to (3000 3000) is not straight}}}

test spacing-short {a net that touches another fails instead of giving a spacing} -body {
    lines [spacing spacing_short.def.txt --lef $tech --rule dynamic --layer Metal2] {hn4[0] touches}
} -result {1 {{spacing: hn4[0] touches n0 on Metal2 at (2.000, 2.000)}}}

test spacing-garbled {a first point that repeats a coordinate fails} -body {
    spacing spacing_garbled.def.txt --lef $tech --rule dynamic --layer Metal2
} -result {1 {spacing: cannot read the point ( * 2000 ) of hn4[0]}}

test spacing-past-via {a wire that goes on past a via fails instead of being dropped} -body {
    spacing spacing_past_via.def.txt --lef $tech --rule dynamic --layer Metal2
} -result {1 {spacing: cannot read the wire of hn4[0] that goes on past a via}}

test spacing-unknown-cell {a component whose macro no LEF defines fails} -body {
    spacing spacing_cell.def.txt --lef $tech --rule dynamic --layer Metal2
} -result {1 {spacing: no LEF defines OBSTACLE, the master of u1}}

test spacing-cell-metal {a cell that draws on a measured layer fails} -body {
    spacing spacing_cell.def.txt --lef $tech --lef [file join $cases spacing_cell.lef] --rule dynamic --layer Metal2
} -result {1 {spacing: OBSTACLE draws on Metal2, and cell shapes are not given to nets}}

cleanupTests
