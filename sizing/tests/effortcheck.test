# Effort check of the direct FO4 chain and the kit's Liberty

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $project tests cases sizing]
set scratch [file join $project build sizing tests effortcheck]
source [file join $project char lace.tcl]
source [file join $project sizing lib effort.tcl]
source [file join $project tests process.tcl]

set kit [lace::corner::kit]
set tablePath [file join $cases effort_table.csv]
set table [lace::effort::read $tablePath]
file delete -force $scratch

# Put the stand-in ngspice in its own folder, copied so that it runs whatever mode the checkout gave it
set bin [file join $scratch bin]
file mkdir $bin
file copy -force [file join $cases ngspice_standin.sh] [file join $bin ngspice]
file attributes [file join $bin ngspice] -permissions 0755
set standIn [list PATH $bin:$env(PATH) STANDIN_MEASURES "delay_rise=7.0e-11 delay_fall=7.0e-11"]

# Run the chain path of the script in its own folder with the given environment; returns exit code and last line
proc effortcheck {name environment} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set saved {}
    foreach {variable value} $environment {
        dict set saved $variable [expr {[info exists ::env($variable)] ? [list $::env($variable)] : {}}]
        set ::env($variable) $value
    }
    try {
        lassign [exitStatus [info nameofexecutable] [file join $::project sizing effortcheck.tcl] -table $::tablePath \
            -work [file join $folder fo4] -out [file join $folder effortcheck.csv]] code output
    } finally {
        dict for {variable value} $saved {
            if {[llength $value]} {
                set ::env($variable) [lindex $value 0]
            } else {
                unset ::env($variable)
            }
        }
    }
    return [list $code [lindex [split [string trimright $output \n] \n] end]]
}

# Make a kit whose Liberty or netlist has one line replaced, the rest linked to the kit
proc kitWith {name file pattern replacement} {
    set root [file join $::scratch kits $name]
    file delete -force $root
    set cells [file join $root ihp-sg13g2 libs.ref sg13g2_stdcell]
    file mkdir [file join $cells lib] [file join $cells spice]
    file link -symbolic [file join $root ihp-sg13g2 libs.tech] [file join $::kit libs.tech]
    foreach folder {lib spice} {
        foreach path [glob -directory [file join $::kit libs.ref sg13g2_stdcell $folder] *] {
            if {[file tail $path] ne $file} {
                file link -symbolic [file join $cells $folder [file tail $path]] $path
            }
        }
    }
    if {$pattern eq ""} {
        return $root
    }

    # Replace the line, failing if the kit's file does not hold it once
    set folder [expr {[file extension $file] eq ".lib" ? "lib" : "spice"}]
    set channel [open [file join $::kit libs.ref sg13g2_stdcell $folder $file] r]
    set text [read $channel]
    close $channel
    if {[regsub -all -line $pattern $text $replacement text] != 1} {
        error "$file does not hold exactly one line matching $pattern"
    }
    set channel [open [file join $cells $folder $file] w]
    puts -nonewline $channel $text
    close $channel
    return $root
}

# Run the chain on the kit once; the tests below read what it wrote
puts "effortcheck.test: two direct FO4 decks in ngspice"
flush stdout
set kitRun [effortcheck kit {}]
set written [file join $scratch kit effortcheck.csv]

test effortcheck-kit {the chain path runs on the kit and writes every figure} -body {
    set kitRun
} -match glob -result {0 {effortcheck: wrote */effortcheck.csv, 0 of the 14 figures outside their bounds (* s)}}

test effortcheck-kit-chain {the direct chain lies within 1.5% of the table's fanout-4 inverter point} -body {
    # The chain's third level of load put these 0.6 to 0.9% above the table's points, and a chain planted with
    # a fanout of three or five moved them by -21 or +24%
    set results [lace::effort::readChecks $written]
    set outside {}
    foreach corner [lace::corner::names] {
        foreach edge {rise fall} {
            set figure [dict get $results chain $corner $edge figure]
            set point [dict get $table point $corner inv A 4 $edge]
            if {abs($figure / $point - 1) > 0.015} {
                lappend outside "$corner $edge $figure ps against $point ps"
            }
        }
    }
    set outside
} -result {}

test effortcheck-kit-fo4 {the direct FO4 is the mean of rise and fall, set against the table's fitted FO4} -body {
    set results [lace::effort::readChecks $written]
    lmap corner [lace::corner::names] {
        set mean [expr {([dict get $results chain $corner rise figure] + [dict get $results chain $corner fall figure]) / 2.0}]
        list [expr {abs([dict get $results fo4 $corner reference] - $mean) <= 0.006}] \
            [expr {[dict get $results fo4 $corner figure] == [dict get $table tau $corner fo4]}]
    }
} -result {{1 1} {1 1}}

# Worst pin, four times its capacitance in fF and the kit's delay at that slew and load, each worked out
# separately from the kit's Liberty tables by bilinear interpolation
set libertyRows {
    typ_1p20V_25C inv rise A 11.470 65.19
    typ_1p20V_25C inv fall A 11.470 63.38
    typ_1p20V_25C nand2 rise A 11.544 82.62
    typ_1p20V_25C nand2 fall B 11.912 108.40
    typ_1p20V_25C nor2 rise A 12.163 131.21
    typ_1p20V_25C nor2 fall A 12.163 99.21
    slow_1p08V_125C inv rise A 10.810 101.90
    slow_1p08V_125C inv fall A 10.810 100.65
    slow_1p08V_125C nand2 rise A 10.890 128.31
    slow_1p08V_125C nand2 fall B 11.150 170.91
    slow_1p08V_125C nor2 rise A 11.359 200.99
    slow_1p08V_125C nor2 fall B 11.034 145.48
}

test effortcheck-kit-liberty {each gate's point is set against the kit's delay at its own slew and four pin loads} -body {
    set results [lace::effort::readChecks $written]
    set wrong {}
    foreach {corner gate edge pin load reference} $libertyRows {
        set figures [dict get $results liberty $corner $gate $edge]
        set point [dict get $table point $corner $gate $pin 4]
        set slew [dict get $point [expr {$edge eq "rise" ? "slewFall" : "slewRise"}]]
        if {[dict get $figures pin] ne $pin || abs([dict get $figures load] - $load) > 0.0015 \
                || abs([dict get $figures slew] - $slew) > 0.006 || abs([dict get $figures figure] - [dict get $point $edge]) > 0.006 \
                || abs([dict get $figures reference] - $reference) > 0.02} {
            lappend wrong "$corner $gate $edge: $figures"
        }
    }
    set wrong
} -result {}

test effortcheck-kit-deck {every node of the chain drives four inverters, the input one, and stage 3 is measured} -body {
    lmap corner [lace::corner::names] {
        set channel [open [file join $scratch kit fo4 $corner fo4.sp] r]
        set deck [read $channel]
        close $channel
        set inputs {}
        set count 0
        foreach line [split $deck \n] {
            if {[regexp {^x\S+ (\S+) (\S+) vdd vss sg13g2_inv_1$} $line -> output input]} {
                dict incr inputs $input
                incr count
            }
        }
        set measured [lsort -unique [regexp -all -inline {v\(n\d\)} $deck]]
        list [dict get $inputs n0] [lsort -unique [dict values [dict remove $inputs n0]]] [dict size $inputs] $count $measured
    }
} -result {{1 4 86 341 {v(n2) v(n3)}} {1 4 86 341 {v(n2) v(n3)}}}

# Liberty conventions, each broken once in a copy of the kit, with the stand-in for ngspice
foreach {name corner pattern replacement message} {
    time_unit typ_1p20V_25C {^  time_unit : "1ns";$} {  time_unit : "1ps";} {time_unit as "1ps", not 1ns}
    load_unit typ_1p20V_25C {^  capacitive_load_unit \(1,pf\);$} {  capacitive_load_unit (1,ff);} {capacitive_load_unit as "1 ff", not 1 pf}
    input_rise typ_1p20V_25C {^  input_threshold_pct_rise : 50;$} {  input_threshold_pct_rise : 51;} {input_threshold_pct_rise as "51", not 50}
    input_fall typ_1p20V_25C {^  input_threshold_pct_fall : 50;$} {  input_threshold_pct_fall : 49;} {input_threshold_pct_fall as "49", not 50}
    output_rise typ_1p20V_25C {^  output_threshold_pct_rise : 50;$} {  output_threshold_pct_rise : 51;} {output_threshold_pct_rise as "51", not 50}
    output_fall typ_1p20V_25C {^  output_threshold_pct_fall : 50;$} {} {output_threshold_pct_fall as "", not 50}
    lower_rise typ_1p20V_25C {^  slew_lower_threshold_pct_rise : 20;$} {  slew_lower_threshold_pct_rise : 10;} {slew_lower_threshold_pct_rise as "10", not 20}
    lower_fall typ_1p20V_25C {^  slew_lower_threshold_pct_fall : 20;$} {  slew_lower_threshold_pct_fall : 2O;} {slew_lower_threshold_pct_fall as "2O", not 20}
    upper_rise typ_1p20V_25C {^  slew_upper_threshold_pct_rise : 80;$} {  slew_upper_threshold_pct_rise : 90;} {slew_upper_threshold_pct_rise as "90", not 80}
    upper_fall slow_1p08V_125C {^  slew_upper_threshold_pct_fall : 80;$} {  slew_upper_threshold_pct_fall : 70;} {slew_upper_threshold_pct_fall as "70", not 80}
    derate slow_1p08V_125C {^  slew_derate_from_library : 1;$} {  slew_derate_from_library : 0.5;} {slew_derate_from_library as "0.5", not 1}
} {
    test effortcheck-liberty-$name "a Liberty that breaks a convention fails: $name at $corner" -body {
        set root [kitWith liberty_$name sg13g2_stdcell_$corner.lib $pattern $replacement]
        effortcheck liberty_$name [list {*}$standIn PDK_ROOT $root]
    } -match glob -result [list 1 "effortcheck FAIL: */sg13g2_stdcell_$corner.lib gives $message"]
}

test effortcheck-no-liberty {a kit without the slow corner's Liberty fails} -body {
    set root [kitWith no_liberty sg13g2_stdcell_slow_1p08V_125C.lib "" ""]
    effortcheck no_liberty [list {*}$standIn PDK_ROOT $root]
} -match glob -result {1 {effortcheck FAIL: the kit's Liberty */sg13g2_stdcell_slow_1p08V_125C.lib is missing}}

test effortcheck-ports {an inverter whose ports come in another order fails} -body {
    set root [kitWith ports sg13g2_stdcell.spice {^\.subckt sg13g2_inv_1 Y A VDD VSS$} {.subckt sg13g2_inv_1 A Y VDD VSS}]
    effortcheck ports [list {*}$standIn PDK_ROOT $root]
} -match glob -result {1 {effortcheck FAIL: sg13g2_inv_1 in */sg13g2_stdcell.spice does not have the ports Y A VDD VSS}}

test effortcheck-garbled {a chain delay that is no number fails} -body {
    effortcheck garbled [list PATH $bin:$env(PATH) STANDIN_MEASURES "delay_rise=7.0e-11 delay_fall=7.0e-1I"]
} -result {1 {effortcheck FAIL: measurement delay_fall in direct FO4 at typ_1p20V_25C is not a number: "7.0e-1I"}}

test effortcheck-missing {a chain delay that ngspice does not print fails} -body {
    effortcheck missing [list PATH $bin:$env(PATH) STANDIN_MEASURES "delay_fall=7.0e-11"]
} -result {1 {effortcheck FAIL: measurement delay_rise is missing from direct FO4 at typ_1p20V_25C}}

cleanupTests
