# Block logic simulation

namespace eval simulate {}

proc simulate::usage {} {
    puts stderr "usage: tclsh simulate.tcl -netlist FILE -models DIR -work DIR -top MODULE -vectors N -period PS SOURCE.v ..."
    exit 2
}

# Read the masters that a structural netlist instances
proc simulate::masters {text} {
    set found {}
    foreach {- master} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s+[A-Za-z_]\w*\s*\(} $text] {
        if {$master ni {module input output inout wire} && $master ni $found} { lappend found $master }
    }
    return [lsort $found]
}

# Turn the testbench's own tb: formats into patterns of the lines that it can print
#   A conversion other than %d, %h and %b is refused, because a string could stand for any line. Verilog
#   pads %d with spaces unless the width is 0.
proc simulate::forms {text} {
    set forms {}
    foreach {- format} [regexp -all -inline {\$display\s*\(\s*"(tb:[^"]*)"} $text] {
        if {[string first \\ $format] >= 0} { error "simulate: cannot match the testbench format \"$format\"" }
        set pattern ^
        set rest $format
        while {[regexp {^([^%]*)%(\d*)(.?)(.*)$} $rest -> literal width letter rest]} {
            append pattern [regsub -all {[][{}()*+?.\\^$|]} $literal {\\&}]
            switch -- $letter {
                d { append pattern [expr {$width eq "0" ? {\d+} : { *\d+}}] }
                h { append pattern {[0-9a-fA-FxXzZ]+} }
                b { append pattern {[01xXzZ]+} }
                % { append pattern % }
                default { error "simulate: cannot match the testbench format \"$format\"" }
            }
        }
        append pattern [regsub -all {[][{}()*+?.\\^$|]} $rest {\\&}] $
        if {$pattern ni $forms} { lappend forms $pattern }
    }
    return $forms
}

# Judge the simulator's output, giving the passed and failed counts
#   Every line must be a mismatch, the one summary or a tb: line of a form in forms, because an unread
#   line could hide a failure. The testbench prints a mismatch line for each wrong output, so the failed
#   vectors are counted by the vector numbers that the mismatch lines name.
proc simulate::verdict {text vectors forms} {
    set summaries {}
    set named {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^tb: (\d+) passed, (\d+) failed of (\d+) vectors$} $line -> passed failed total]} {
            lappend summaries [list $passed $failed $total]
            continue
        }
        if {[regexp {^mismatch: vector (\d+) } $line -> vector]} {
            dict set named [scan $vector %d] {}
            continue
        }
        set known 0
        foreach form $forms {
            if {[regexp $form $line]} { set known 1; break }
        }
        if {!$known} { error "simulate: cannot read the line '$line'" }
    }
    if {[llength $summaries] != 1} {
        error "simulate: the testbench printed [llength $summaries] summary lines, not one"
    }
    lassign [lindex $summaries 0] passed failed total
    if {$passed + $failed != $total} {
        error "simulate: $passed passed and $failed failed do not add up to $total vectors"
    }
    if {$total != $vectors} {
        error "simulate: the testbench ran $total vectors, not $vectors"
    }
    if {$failed != [dict size $named]} {
        error "simulate: the summary counts $failed failed vectors, but mismatch lines name [dict size $named]"
    }
    return [list $passed $failed]
}

proc simulate::run {settings sources} {
    foreach key {-netlist -models -work -top -vectors -period} {
        if {![dict exists $settings $key]} { error "simulate: $key is missing" }
    }
    set vectors [dict get $settings -vectors]
    if {![string is digit -strict $vectors] || $vectors < 1} {
        error "simulate: -vectors must be a whole number of at least 1, got '$vectors'"
    }
    set period [dict get $settings -period]
    if {![regexp {^[1-9][0-9]*$} $period]} {
        error "simulate: -period must be a whole number of picoseconds of at least 1, got '$period'"
    }

    # Allow one vector more than the testbench needs, so that its own $finish comes first
    set bound [expr {($vectors + 1) * $period}]
    if {$bound >= 2**64} { error "simulate: a bound of $bound ps is past the simulator's 64-bit time" }
    set netlist [dict get $settings -netlist]
    set work [dict get $settings -work]

    # Find a model for every cell of the netlist
    foreach file [list $netlist {*}$sources] {
        if {![file readable $file]} { error "simulate: missing input $file" }
    }
    set channel [open $netlist]
    set masters [masters [read $channel]]
    close $channel
    if {![llength $masters]} { error "simulate: $netlist instances no cell" }
    set models {}
    foreach master $masters {
        set model [file join [dict get $settings -models] $master.v]
        if {![file readable $model]} { error "simulate: no model of $master ($model is missing)" }
        lappend models $model
    }
    puts "simulate: [llength $masters] cell models from [dict get $settings -models]: [join $masters {, }]"

    # Read the tb: lines that the testbench can print
    set forms {}
    foreach file $sources {
        set channel [open $file]
        lappend forms {*}[forms [read $channel]]
        close $channel
    }

    # Write a watchdog that ends the run at the bound of simulated time
    file mkdir $work
    set watchdog [file join $work simulate_watchdog.v]
    set channel [open $watchdog w]
    puts $channel "`timescale 1ps/1ps\n\nmodule simulate_watchdog;\n  initial begin\n    #(64'd$bound);"
    puts $channel "    \$display(\"watchdog: stopped at %0t ps\", \$time);\n    \$finish(0);\n  end\nendmodule"
    close $channel

    # Compile with the models' path delays
    set program [file join $work [dict get $settings -top].vvp]
    file delete $program
    puts "simulate: compiling $netlist with [join $sources {, }], stopping at $bound ps"
    if {[catch {exec iverilog -g2012 -gspecify -Wall -Wno-timescale -o $program -s [dict get $settings -top] \
                    -s simulate_watchdog {*}$models $netlist {*}$sources $watchdog 2>@1} message]} {
        error "simulate: iverilog failed\n$message"
    }
    if {$message ne ""} { puts $message }

    # Run, printing each line as it comes and keeping it for the verdict
    set log [file join $work [dict get $settings -top].log]
    set text ""
    set pipe [open [list | vvp -n $program 2>@1]]
    while {[gets $pipe line] >= 0} {
        puts $line
        append text $line \n
    }
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {close $pipe} message]} {
        error "simulate: vvp failed: $message"
    }
    if {[string first "\nwatchdog: stopped at $bound ps\n" \n$text] >= 0} {
        error "simulate: the testbench had not finished after $bound ps of simulated time ($vectors vectors of $period ps and one more)"
    }
    return [verdict $text $vectors $forms]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set settings {}
    set sources {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {[string match -* $word]} {
            if {$word ni {-netlist -models -work -top -vectors -period} || $index + 1 >= [llength $argv]} {
                simulate::usage
            }
            dict set settings $word [lindex $argv [incr index]]
        } else {
            lappend sources $word
        }
    }
    if {![llength $sources]} { simulate::usage }
    if {[catch {simulate::run $settings $sources} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result passed failed
    puts "simulate: $passed passed, $failed failed of [expr {$passed + $failed}] vectors"
    exit [expr {$failed > 0}]
}
