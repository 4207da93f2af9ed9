# Data-pin energy bound

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project char energycheck.tcl]

set pct [dict get $defaults -pct]
set cell [lace::liberty::cell [lace::liberty::read [file join $cases clocked.lib]] LHGEN4_X1]
set description [lace::cell::load [file join $project char cells LHGEN4_X1.tcl]]
set inputs [lace::cell::inputs $description]
puts "energy bound: $pct%"

# The B3 fall_power of clocked.lib is 7.3 fJ at its middle point, 80 ps and 5 fF
lassign [fallPower $cell Y B3] when table

test energy-1 "the script's bound is 5%" {
    set pct
} 5

test energy-2 "a table 4.9% off the simulation passes either way, and one 5.1% off fails" {
    lmap factor {1.049 1.051 0.951 0.949} {
        lassign [compare $table [expr {7.3e-15 / $factor}] $pct] figures inside
        puts "  table $factor times the simulation: [format %+.2f [lindex $figures end]]%"
        set inside
    }
} {1 0 1 0}

test energy-3 "the comparison takes the middle grid point" {
    lassign [compare $table 7.3e-15 $pct] figures inside
    list {*}[lmap value [lrange $figures 0 3] {format %.4g $value}] $inside
} {80 5 7.3 7.3 1}

test energy-4 "a doubled energy fails" {
    lindex [compare $table 3.65e-15 $pct] 1
} 0

test energy-5 "an energy written under rise_power alone is refused" -body {
    set text [caseText clocked.lib]
    set at [string first {internal_power ()} $text]
    set cut [string first fall_power $text $at]
    set path [scratchFile energy/rise_only.lib [string replace $text $cut [expr {$cut + 9}] rise_power]]
    fallPower [lace::liberty::cell [lace::liberty::read $path] LHGEN4_X1] Y B3
} -returnCodes error -result {the internal_power of Y from B3 has no fall_power}

test energy-6 "an output with no energy from the pin is refused" -body {
    fallPower $cell Y A3
} -returnCodes error -result {Y has no internal_power from A3}

test energy-7 "the side state is the one that the when allows" {
    lace::logic::condition [sideState $when B3 $inputs]
} {A0&!B0&A1&!B1&A2&!B2&A3&CLK}

test energy-8 "a when that leaves pins open is refused" -body {
    sideState "CLK & A0 & !B0" B3 $inputs
} -returnCodes error -result {the when "CLK & A0 & !B0" of B3 allows 32 side states, not one}

test energy-9 "an energy with no when is refused" -body {
    sideState "" B3 $inputs
} -returnCodes error -result {the energy of B3 has no when, so its side state is open}

test energy-10 "the energy is the still copy's charge less the moved copy's" {
    format %.4g [energy {q_on -5e-15 q_off -1e-15 y_on 0.01 y_off 1.19} 1.2]
} 4.8e-15

test energy-11 "twins whose outputs both stay high, or both fall, are refused" {
    list [catch {energy {q_on -5e-15 q_off -1e-15 y_on 1.19 y_off 1.19} 1.2} first] [string match {*did not fall} $first] \
        [catch {energy {q_on -5e-15 q_off -1e-15 y_on 0.01 y_off 0.01} 1.2} second] [string match {*does not hold it high} $second]
} {1 1 1 1}

test energy-12 "an energy of zero or less cannot be compared" -body {
    compare $table -1e-16 $pct
} -returnCodes error -match glob -result {the simulated energy is -0.1 fJ*}

test energy-13 "a log without the twins' measures fails" -body {
    lace::spice::measures "q_on = -5e-15\ny_on = 0.01\n$::lace::spice::endMark\n" {q_on q_off y_on y_off} twins
} -returnCodes error -result {measurement q_off is missing from twins}

test energy-14 "a missing or garbled Liberty fails the script" {
    set missing [script energycheck.tcl -lib [file join $scratch energy nowhere] -work [file join $scratch energy] -corners typ_1p20V_25C]
    set garbled [script energycheck.tcl -lib [file join $cases garbled] -work [file join $scratch energy] -corners typ_1p20V_25C]
    puts "  [lindex $missing 1]\n  [lindex $garbled 1]"
    list [lindex $missing 0] [regexp {energycheck FAIL: no Liberty file} [lindex $missing 1]] \
        [lindex $garbled 0] [regexp {energycheck FAIL: .*unexpected} [lindex $garbled 1]]
} {1 1 1 1}

test energy-15 "a y_on of exactly 10% of VDD counts as fallen, and one just past it is refused" {
    list [format %.4g [energy {q_on -5e-15 q_off -1e-15 y_on 0.12 y_off 1.19} 1.2]] \
        [catch {energy {q_on -5e-15 q_off -1e-15 y_on 0.1201 y_off 1.19} 1.2} message] $message
} {4.8e-15 1 {the output of the moved copy ends at 0.120 V, so it did not fall}}

test energy-16 "a y_off of exactly 90% of VDD counts as held, and one just short of it is refused" {
    list [format %.4g [energy {q_on -5e-15 q_off -1e-15 y_on 0.01 y_off 1.08} 1.2]] \
        [catch {energy {q_on -5e-15 q_off -1e-15 y_on 0.01 y_off 1.0799} 1.2} message] $message
} {4.8e-15 1 {the output of the still copy ends at 1.080 V, so the side state does not hold it high}}

# Write the B3 twins of LHGEN4_X1 at the typical corner on the schematic netlist
proc twinsDeck {netlist} {
    lassign [middle $::table] slew load
    set state [sideState $::when B3 $::inputs]
    set ports [lace::cell::ports $netlist LHGEN4_X1]
    return [twins [lace::corner::get typ_1p20V_25C] $netlist $::description $ports B3 $state $slew $load]
}

# Map each port of a copy's instance line to its node
proc instance {lines copy} {
    set line [lsearch -inline -glob $lines "x$copy *"]
    set words [lrange $line 1 end-1]
    set ports [lace::cell::ports [file join $::project netlist LHGEN4_X1.spice] LHGEN4_X1]
    if {[llength $words] != [llength $ports]} {
        error "x$copy has [llength $words] nodes for [llength $ports] ports"
    }
    set nodes {}
    foreach port $ports node $words {
        dict set nodes $port $node
    }
    return $nodes
}

test energy-17 "the twins share the side inputs and CLK, and only the moved copy's B3 moves" {
    set lines [twinsDeck [file join $project netlist LHGEN4_X1.spice]]
    set on [instance $lines on]
    set off [instance $lines off]
    puts "  xon:  $on\n  xoff: $off"
    list [dict filter $on key {[AB]*} CLK] [dict filter $off key {[AB]*} CLK] [dict get $on Y] [dict get $off Y] \
        [dict get $on VDD] [dict get $off VDD] [dict get $on VSS] [dict get $off VSS]
} {{A0 A0 B0 B0 A1 A1 B1 B1 A2 A2 B2 B2 A3 A3 B3 B3 CLK CLK} {A0 A0 B0 B0 A1 A1 B1 B1 A2 A2 B2 B2 A3 A3 B3 0 CLK CLK} Y_on Y_off VDD_on VDD_off VSS VSS}

test energy-18 "the twins drive the side state, the clock edge and then the B3 edge" {
    set lines [twinsDeck [file join $project netlist LHGEN4_X1.spice]]
    lmap input $inputs {lrange [lsearch -inline -glob $lines "v$input *"] 1 end}
} {{A0 0 1.2} {B0 0 0.0} {A1 0 1.2} {B1 0 0.0} {A2 0 1.2} {B2 0 0.0} {A3 0 1.2} {B3 0 pwl(0 0 2.93333e-09 0 3.06667e-09 1.2)} {CLK 0 pwl(0 0 9.75e-10 0 1.025e-09 1.2)}}

test energy-19 "in ngspice the moved twin falls and the still twin holds, on the schematic netlist" {
    set folder [file join $scratch energy twins]
    file delete -force $folder
    file mkdir $folder
    set netlist [file normalize [lace::measure::solvable [file join $project netlist LHGEN4_X1.spice] [file join $folder netlist.spice] 0.05]]
    set deck [lace::spice::write $folder energy [join [twinsDeck $netlist] \n]]
    set values [lace::spice::measures [lindex [lace::spice::run [list $deck]] 0] {q_on q_off y_on y_off} "the B3 twins"]
    set joules [energy $values 1.2]
    puts "  y_on [format %.3f [dict get $values y_on]] V, y_off [format %.3f [dict get $values y_off]] V, [format %.2f [expr {$joules * 1e15}]] fJ"
    expr {$joules > 0}
} 1

cleanupTests
