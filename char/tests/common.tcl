# Shared set-up of the characteriser tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
set cases [file join $project tests cases char]
set scratch [file join $project build char tests]
source [file join $project char lace.tcl]
source [file join $project tests process.tcl]
file mkdir $scratch

proc caseText {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run one of the characteriser's scripts and return {exit code, output}
proc script {name args} {
    set code [catch {exec tclsh [file join $::project char $name] {*}$args 2>@1} output]
    return [list $code $output]
}

# Run one of the characteriser's scripts and return {exit status, output}
proc scriptStatus {name args} {
    lassign [exitStatus tclsh [file join $::project char $name] {*}$args] status output
    return [list $status [string trimright $output]]
}

# Multiply every value of the named tables in a Liberty text
proc scaleTables {text kinds factor} {
    set pattern [format {(?:%s) \([^)]*\) \{[^\}]*?values \(([^)]*)\)} [join $kinds |]]
    set scaled ""
    while {[regexp -indices $pattern $text -> values]} {
        lassign $values first last
        append scaled [string range $text 0 [expr {$first - 1}]]
        set numbers [regsub -all {[0-9][0-9.e+-]*} [string range $text $first $last] "\[expr {$factor * &}\]"]
        append scaled [subst -nobackslashes -novariables $numbers]
        set text [string range $text [expr {$last + 1}] end]
    }
    return $scaled$text
}

# Write a text to a file in the scratch folder and return its path
proc scratchFile {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
