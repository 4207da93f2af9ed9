# Block simulation check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests/cases/block]
set work [file join $root build/block/tests/simulate]
file delete -force $work
file mkdir $work [file join $work nomodels]
source [file join $root block/simulate.tcl]
source [file join $root tests/process.tcl]

# Read the tb: forms of the stage 1 testbench
set channel [open [file join $root block/tests/stage1_tb.v]]
set forms [simulate::forms [read $channel]]
close $channel

# Judge a stored log against the 85,536 vectors of stage 1
proc judge {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    set status [catch {simulate::verdict $text 85536 $::forms} result]
    puts "  $result"
    return [list $status $result]
}

# Run the script and give its exit code and last line
proc launch {args} {
    lassign [exitStatus [info nameofexecutable] [file join $::root block/simulate.tcl] {*}$args] code message
    set last [lindex [split [string trim $message] \n] end]
    puts "  exit $code: $last"
    return [list $code $last]
}

# Run the script on the two-inverter case
proc run {args} {
    launch -netlist [file join $::cases sim_pair.v] -work $::work {*}$args
}

# Run the two-inverter testbench, which ends after 2000 ps
proc pair {vectors period args} {
    run -models [file join $::root verilog] -top pair_tb -vectors $vectors -period $period {*}$args \
        [file join $::cases sim_pair_tb.v]
}

test simulate-pass {a full run without a mismatch passes} -body {
    judge sim_pass.log.txt
} -result {0 {85536 0}}

test simulate-one-failed {one failed vector with two mismatch lines fails} -body {
    judge sim_one_failed.log.txt
} -result {0 {85535 1}}

test simulate-two-failed {two failed vectors with three mismatch lines fail} -body {
    judge sim_two_failed.log.txt
} -result {0 {85534 2}}

test simulate-one-short {a run one vector short is an error} -body {
    judge sim_one_short.log.txt
} -result {1 {simulate: the testbench ran 85535 vectors, not 85536}}

test simulate-truncated {a log without its summary is an error} -body {
    judge sim_truncated.log.txt
} -result {1 {simulate: the testbench printed 0 summary lines, not one}}

test simulate-two-summaries {a log with two summaries is an error} -body {
    judge sim_two_summaries.log.txt
} -result {1 {simulate: the testbench printed 2 summary lines, not one}}

test simulate-garbled {a line that the check cannot read is an error} -body {
    judge sim_garbled.log.txt
} -result {1 {simulate: cannot read the line 'VVP error: out of memory in vector 71022'}}

test simulate-unknown-tb {a tb: line of no form that the testbench prints is an error} -body {
    judge sim_unknown_tb.log.txt
} -result {1 {simulate: cannot read the line 'tb: 14486 vectors skipped'}}

test simulate-unnamed-mismatch {a mismatch line without its vector is an error} -body {
    judge sim_unnamed_mismatch.log.txt
} -result {1 {simulate: cannot read the line 'mismatch: h4[1] = 1, expected 0'}}

test simulate-unbalanced {a failed count without mismatch lines is an error} -body {
    judge sim_unbalanced.log.txt
} -result {1 {simulate: the summary counts 1 failed vectors, but mismatch lines name 0}}

test simulate-failed-over {three failed vectors against a mismatch line for one are an error} -body {
    judge sim_failed_over.log.txt
} -result {1 {simulate: the summary counts 3 failed vectors, but mismatch lines name 1}}

test simulate-failed-under {one failed vector against mismatch lines for two is an error} -body {
    judge sim_failed_under.log.txt
} -result {1 {simulate: the summary counts 1 failed vectors, but mismatch lines name 2}}

test simulate-forms {the tb: forms of stage1_tb.v are read from its formats} -body {
    set forms
} -result {{^tb: every operand pair of bits 0 to 7, upper byte equal to the lower$} {^tb: \d+ vectors done$} {^tb: \d+ random vectors from seed \d+$} {^tb: \d+ passed, \d+ failed of \d+ vectors$}}

test simulate-forms-padded {a %d without width 0 takes the spaces that pad it} -body {
    set pattern [simulate::forms {$display("tb: %d vectors done", vector);}]
    list $pattern [regexp [lindex $pattern 0] "tb:         12 vectors done"] [regexp [lindex $pattern 0] "tb: 12 vectors done"] \
        [regexp [lindex $pattern 0] "tb: 12 vectors done early"]
} -result {{{^tb:  *\d+ vectors done$}} 1 1 0}

test simulate-forms-string {a tb: format with a string could print any line and is refused} -body {
    simulate::forms {$display("tb: %0s", message);}
} -returnCodes error -result {simulate: cannot match the testbench format "tb: %0s"}

test simulate-masters {the cells of a netlist are found and the declarations are not} -body {
    simulate::masters "module m (a, y);\n  input a;\n  output y;\n  wire n;\n  INV_X1 u0 (.A(a), .Y(n));\n  LHGEN4_X1 u1 (.A0(n));\nendmodule\n"
} -result {INV_X1 LHGEN4_X1}

test simulate-run {two inverters simulate with the committed INV_X1 model and pass} -body {
    pair 2 1000
} -result {0 {simulate: 2 passed, 0 failed of 2 vectors}}

test simulate-bound-inside {a bound of 2001 ps lets the 2000 ps testbench finish} -body {
    pair 2 667
} -result {0 {simulate: 2 passed, 0 failed of 2 vectors}}

test simulate-bound-outside {a bound of 1998 ps stops the 2000 ps testbench and fails} -body {
    pair 2 666
} -result {1 {simulate: the testbench had not finished after 1998 ps of simulated time (2 vectors of 666 ps and one more)}}

test simulate-bound-widest {a bound of 2**64 - 1 ps is written and run} -body {
    pair 2 6148914691236517205
} -result {0 {simulate: 2 passed, 0 failed of 2 vectors}}

test simulate-bound-wide {a bound of 2**64 ps is past 64-bit time and refused} -body {
    pair 1 9223372036854775808
} -result {1 {simulate: a bound of 18446744073709551616 ps is past the simulator's 64-bit time}}

test simulate-period-zero {a period of 0 ps is refused} -body {
    pair 2 0
} -result {1 {simulate: -period must be a whole number of picoseconds of at least 1, got '0'}}

test simulate-period-negative {a negative period is refused} -body {
    pair 2 -1000
} -result {1 {simulate: -period must be a whole number of picoseconds of at least 1, got '-1000'}}

test simulate-period-octal {a period with a leading zero, which Tcl would read as octal, is refused} -body {
    pair 2 0100
} -result {1 {simulate: -period must be a whole number of picoseconds of at least 1, got '0100'}}

test simulate-period-missing {a run without a period is refused} -body {
    run -models [file join $root verilog] -top pair_tb -vectors 2 [file join $cases sim_pair_tb.v]
} -result {1 {simulate: -period is missing}}

test simulate-vectors-zero {a run of no vectors is refused} -body {
    pair 0 1000
} -result {1 {simulate: -vectors must be a whole number of at least 1, got '0'}}

test simulate-vector-count {a run expecting one vector more than the testbench drives fails} -body {
    pair 3 1000
} -result {1 {simulate: the testbench ran 2 vectors, not 3}}

test simulate-missing-model {a cell without a model fails} -body {
    lassign [run -models [file join $work nomodels] -top pair_tb -vectors 2 -period 1000 [file join $cases sim_pair_tb.v]] status last
    list $status [string match "simulate: no model of INV_X1*" $last]
} -result {1 1}

test simulate-missing-source {a missing testbench fails} -body {
    lassign [run -models [file join $root verilog] -top pair_tb -vectors 2 -period 1000 [file join $work absent_tb.v]] status last
    list $status [string match "simulate: missing input*absent_tb.v" $last]
} -result {1 1}

test simulate-timeout {a testbench that never finishes is stopped by simulated time and fails} -body {
    run -models [file join $root verilog] -top hang_tb -vectors 2 -period 1000 [file join $cases sim_hang_tb.v]
} -result {1 {simulate: the testbench had not finished after 3000 ps of simulated time (2 vectors of 1000 ps and one more)}}

test simulate-work-last {a command line that ends in -work without its value prints the usage} -body {
    launch -netlist [file join $cases sim_pair.v] -models [file join $root verilog] -top pair_tb -vectors 2 -period 1000 \
        [file join $cases sim_pair_tb.v] -work
} -result {2 {usage: tclsh simulate.tcl -netlist FILE -models DIR -work DIR -top MODULE -vectors N -period PS SOURCE.v ...}}

test simulate-minutes {the wall-time option is gone, and a run that gives it prints the usage} -body {
    pair 2 1000 -minutes 10
} -result {2 {usage: tclsh simulate.tcl -netlist FILE -models DIR -work DIR -top MODULE -vectors N -period PS SOURCE.v ...}}

cleanupTests
