# INV_X1 against the kit's sg13g2_inv_1

set here [file dirname [file normalize [info script]]]
source [file join $here lace.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/kitcheck.tcl ?-lib FILE? ?-kit FILE? ?-same FILE? ?-pending FILE?"
    exit 2
}

set kitLib [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
lassign [lace::options [dict create -lib build/lib/lace_typ_1p20V_25C.lib -kit $kitLib -same build/kit/lib/lace_typ_1p20V_25C.lib -pending signoff/pending] $argv] settings names
if {[llength $names]} {
    usage
}

# The point of comparison: 50 ps input slew into 5 fF
set slew 0.05
set load 0.005

# Open-list rows, one for each figure
set owned miss:inv_x1:kit_*
set keys {capacitance miss:inv_x1:kit_capacitance cell_rise miss:inv_x1:kit_rise_delay cell_fall miss:inv_x1:kit_fall_delay}

set missed {}
set failed [catch {
    set ours [lace::kit::figures [lace::liberty::read [dict get $settings -lib]] INV_X1 Y A $slew $load]
    set theirs [lace::kit::figures [lace::liberty::read [dict get $settings -kit]] sg13g2_inv_1 Y A $slew $load]
    set same [lace::kit::figures [lace::liberty::read [dict get $settings -same]] INV_X1 Y A $slew $load]
    puts "kitcheck: INV_X1 from [dict get $settings -lib] at 50 ps and 5 fF"
    puts "kitcheck: against sg13g2_inv_1 in [dict get $settings -kit]"
    puts "kitcheck: and against sg13g2_inv_1 extracted and characterised here, from [dict get $settings -same]"

    # Judge against the kit's Liberty, and show the same method beside it
    lassign [lace::kit::compare $ours $theirs] rows
    lassign [lace::kit::compare $ours $same] sameRows
    puts [format "%-12s %9s %9s %8s %6s %9s %8s" figure INV_X1 kit error bound "kit here" error]
    foreach row $rows sameRow $sameRows {
        lassign $row kind figure reference error bound inside
        set key [dict get $keys $kind]
        if {!$inside} {
            lappend missed $kind $key
        }
        puts [string trimright [format "%-12s %9.2f %9.2f %+7.1f%% %5.0f%% %9.2f %+7.1f%% %s" $kind $figure $reference $error $bound \
            [lindex $sameRow 2] [lindex $sameRow 3] [expr {$inside ? "" : "beyond, $key"}]]]
    }

    # Hold the misses to exactly the listed rows
    lace::reconcile [dict get $settings -pending] $owned [dict values $keys] [dict values $missed]
} message]
if {$failed} {
    puts stderr "kitcheck FAIL: $message"
    exit 1
}
if {![dict size $missed]} {
    puts "kitcheck PASS: INV_X1 lies within its bounds of sg13g2_inv_1"
}
dict for {kind key} $missed {
    puts "kitcheck MISS: $kind lies beyond its bound, listed as $key"
}
