# Every committed schematic against the committed sizing table

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
source [file join $project char lace.tcl]
source [file join $project cells template lace.tcl]
source [file join $project sizing lib effort.tcl]
source [file join $project sizing lib size.tcl]

set table [lace::sizing::read [file join $project sizing sizes.txt]]
set netlists [lsort [glob -directory [file join $project netlist] *.spice]]

test schematics-found {the project has schematic netlists} -body {
    expr {[llength $netlists] > 0}
} -result 1

foreach path $netlists {
    set cell [file rootname [file tail $path]]
    if {[catch {lace::read_netlist $path} devices]} {
        # A cell without devices (tap or fill) must not be sized
        test schematics-$cell "$cell has no device and no row in the table" -body {
            list [string match "no sg13_lv device found in *" $devices] [dict exists $table $cell]
        } -result {1 0}
        continue
    }
    test schematics-$cell "$cell has the table's devices and sizes" -body {
        puts "  holding $cell to the sizing table"
        lace::sizing::hold $table $cell $devices
    } -result {}
}

cleanupTests
