# LACE characteriser library

namespace eval lace {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {logic corner spice table cell measure liberty flow kit} {
    source [file join $::lace::root lib $part.tcl]
}

# Read -name value options over the defaults; returns the settings and the remaining words
proc lace::options {defaults words} {
    set settings $defaults
    set names {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {![string match -* $word]} {
            lappend names $word
            continue
        }
        if {![dict exists $settings $word] || ![llength $words]} {
            usage
        }
        set words [lassign $words value]
        dict set settings $word $value
    }
    return [list $settings $names]
}

# List the keys of the open list's rows that match a glob pattern
proc lace::rows {path pattern} {
    if {![file exists $path]} {
        error "no open list $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set keys {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set key [lindex $words 0]
        if {[string match $pattern $key]} {
            if {[llength $words] < 2} {
                error "the row $key in $path gives no reason"
            }
            lappend keys $key
        }
    }
    return $keys
}

# Hold the rows that a check owns to its misses: every miss listed under its own key, nothing else
#   owned is the glob pattern of the check's rows, keys every figure's key, missed the keys that miss.
proc lace::reconcile {path owned keys missed} {
    foreach key $missed {
        if {$key ni $keys} {
            error "the miss $key is not a figure of this check"
        }
    }
    set listed [rows $path $owned]
    set faults {}
    foreach key $missed {
        if {$key ni $listed} {
            lappend faults "$key misses and is not in $path"
        }
    }
    foreach key [lsort -unique $listed] {
        if {$key ni $keys} {
            lappend faults "$key in $path names no figure of this check"
        } elseif {$key ni $missed} {
            lappend faults "$key meets its bound, so it must leave $path"
        }
    }
    if {[llength $faults]} {
        error [join $faults "; "]
    }
}
