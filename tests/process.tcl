# Exit status of a command under test

# Run a command and return its exit status and output, with Tcl's note on a failed child removed
#   A command that cannot start or is killed by a signal is an error, never a status.
proc exitStatus {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind - status
    if {$kind ne "CHILDSTATUS"} {
        return -code error $output
    }
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output]
}
