# Bench loads against the sizing table

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
set cases [file join $project tests cases benches]
source [file join $project char lace.tcl]
source [file join $project cells template lace.tcl]
source [file join $project sizing lib effort.tcl]
source [file join $project sizing lib size.tcl]

set table [lace::sizing::read [file join $project sizing sizes.txt]]

# Differences between the sized devices of a loads file and the table, as lines
#   A subcircuit named after a cell holds all of its devices, one named CELL_PIN the devices on that pin.
proc holdLoads {path table} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    set held 0
    foreach {- name body} [regexp -all -inline -line {^\.subckt\s+(\S+)[^\n]*\n((?:(?!\.ends)[^\n]*\n)*)\.ends} $text] {
        set scratch [file join [tcltest::temporaryDirectory] load.spice]
        set channel [open $scratch w]
        puts $channel $body
        close $channel
        set failed [catch {lace::read_netlist $scratch} devices]
        file delete $scratch
        if {$failed} {
            continue
        }
        set cell [expr {[dict exists $table $name] ? $name : [regsub {_[^_]+$} $name ""]}]
        foreach line [lace::sizing::hold $table $cell $devices] {
            if {$cell ne $name && [string match "*is missing from the schematic" $line]} {
                continue
            }
            lappend found "$name: $line"
        }
        incr held
        lappend ::heldNames $name
    }
    if {!$held} {
        lappend found "$path holds no sized subcircuit"
    }
    return $found
}

test loads-committed {every sized load of the benches has the table's devices and sizes} -body {
    puts "  holding benches/loads.sp to the sizing table"
    set ::heldNames {}
    list [holdLoads [file join $project benches loads.sp] $table] $::heldNames
} -result {{} {DAO21_X2_A1 DAO21_X2_A2 DAO21_X2_B LSUM_X1_H INV_X4_A NAND2HS_X1}}

test loads-wide {a gate wider than the table fails} -body {
    holdLoads [file join $cases loads_wide.sp] $table
} -result {{DAO21_X2_A2: DAO21_X2 MNA2 has w = 1.750 um, the table says 1.710 um}}

test loads-unknown {a load of a cell that the table lacks fails} -body {
    holdLoads [file join $cases loads_unknown.sp] $table
} -result {{XOR2_X1_A: XOR2_X1 is not in the sizing table}}

test loads-whole {a whole cell with a device left out fails} -body {
    holdLoads [file join $cases loads_whole.sp] $table
} -result {{NAND2HS_X1: NAND2HS_X1 MPB of the sizing table is missing from the schematic}}

test loads-none {a file without a sized load fails} -body {
    lindex [holdLoads [file join $cases loads_none.sp] $table] 0
} -match glob -result {*holds no sized subcircuit}

cleanupTests
