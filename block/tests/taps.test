# Tie distance check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests/cases/block]
source [file join $root block/taps.tcl]
source [file join $root tests/process.tcl]
source [file join $root block/config.tcl]
lassign $block(tie_span) low high

# Read a case and give its worst distance, row, x and distance along the row
proc worst {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    lassign [taps::worst $text TAP 0.96 $::low $::high] distance row x along
    if {$distance eq "Inf"} { return [list $distance $row] }
    return [list [format %.3f $distance] $row [format %.3f $x] [format %.3f $along]]
}

# Run the script on a case and give its exit code
proc check {name} {
    set status [catch {exec [info nameofexecutable] [file join $::root block/taps.tcl] [file join $::cases $name] \
                           TAP 0.96 $::low $::high $::block(tie_limit) 2>@1} message]
    puts "  [lindex [split $message \n] 0]"
    return $status
}

# Run the script with any arguments and give its exit code and first line
proc launch {args} {
    lassign [exitStatus [info nameofexecutable] [file join $::root block/taps.tcl] {*}$args] code message
    set first [lindex [split $message \n] 0]
    puts "  exit $code: $first"
    return [list $code $first]
}

# Place one tap at the start of a 10-site row, with a narrow tie so that the row end is worst
proc single {row tap} {
    set text "UNITS DISTANCE MICRONS 1000 ;\nROW R LaceSite 0 0 $row DO 10 BY 1 STEP 480 0 ;\nCOMPONENTS 1 ;\n"
    append text " - t TAP + PLACED ( 0 0 ) $tap ;\nEND COMPONENTS\n"
    lassign [taps::worst $text TAP 0.96 0.24 0.30] distance row x along
    list [format %.3f $distance] [format %.3f $along]
}

test taps-inside {a tie 19.99 um from the lowest PMOS diffusion passes} -body {
    list [worst taps_inside.def.txt] [check taps_inside.def.txt]
} -result {{19.990 ROW_0 20.606 19.886} 0}

test taps-outside {a tie 20.01 um from the lowest PMOS diffusion fails} -body {
    list [worst taps_outside.def.txt] [check taps_outside.def.txt]
} -result {{20.010 ROW_1 20.625 19.905} 1}

test taps-along {a tie 19.99 um along the row is 20.09 um from the lowest PMOS diffusion and fails} -body {
    list [worst taps_along.def.txt] [check taps_along.def.txt]
} -result {{20.094 ROW_0 20.710 19.990} 1}

test taps-start-first {the start of the first of two rows is worst, as in ROW_1 of the routed chain} -body {
    list [worst taps_start_first.def.txt] [check taps_start_first.def.txt]
} -result {{19.547 ROW_0 4.800 19.440} 0}

test taps-start-second {the start of the second of two rows is worst} -body {
    list [worst taps_start_second.def.txt] [check taps_start_second.def.txt]
} -result {{19.547 ROW_1 4.800 19.440} 0}

test taps-start-over {a row start 20.01 um from its tie fails} -body {
    list [worst taps_start_over.def.txt] [check taps_start_over.def.txt]
} -result {{20.010 ROW_1 4.800 19.906} 1}

test taps-empty-row {a row without a tap fails} -body {
    list [worst taps_empty_row.def.txt] [check taps_empty_row.def.txt]
} -result {{Inf ROW_1} 1}

test taps-side-left {of two rows side by side, the left one without a tap fails} -body {
    list [worst taps_side_left.def.txt] [check taps_side_left.def.txt]
} -result {{Inf ROW_0} 1}

test taps-side-right {of two rows side by side, the right one without a tap fails} -body {
    list [worst taps_side_right.def.txt] [check taps_side_right.def.txt]
} -result {{Inf ROW_1} 1}

test taps-bad-row {a ROW line that does not read fails instead of leaving its row out} -body {
    list [catch {worst taps_bad_row.def.txt} message] $message [check taps_bad_row.def.txt]
} -result {1 {taps: cannot read ROW ROW_1 LaceSite 4800 10080 FS DO 48 BY 1 STEP 480} 1}

test taps-no-rows {a DEF without rows is an error, not a pass} -body {
    taps::worst "DESIGN x ;\nEND DESIGN\n" TAP 0.96 0.24 0.72
} -returnCodes error -result {taps: the DEF has no ROW}

test taps-missing-file {a missing DEF fails} -body {
    check absent.def
} -result 1

test taps-usage-short {a command line one argument short prints the usage and exits 2} -body {
    launch [file join $cases taps_inside.def.txt] TAP 0.96 $low $high
} -result {2 {usage: tclsh taps.tcl DEF MASTER WIDTH TIE_LOW TIE_HIGH LIMIT}}

test taps-usage-long {a command line one argument long prints the usage and exits 2} -body {
    launch [file join $cases taps_inside.def.txt] TAP 0.96 $low $high $block(tie_limit) extra
} -result {2 {usage: tclsh taps.tcl DEF MASTER WIDTH TIE_LOW TIE_HIGH LIMIT}}

test taps-mirrored {a tap flipped about the y axis has its tie span mirrored} -body {
    list [single N N] [single N FN]
} -result {{4.941 4.500} {4.562 4.080}}

test taps-flipped-row {the PMOS band lies 2.04 um from the tie in N and FS rows alike} -body {
    list [single N N] [single FS FS] [single FS S]
} -result {{4.941 4.500} {4.941 4.500} {4.562 4.080}}

test taps-flipped-tap {a tap flipped against its row is an error} -body {
    single N FS
} -returnCodes error -result {taps: t is placed FS in the N row R}

cleanupTests
