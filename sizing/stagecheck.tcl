# Sized stage 1 in ngspice against the sizing model

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char lace.tcl]
source [file join $here lib effort.tcl]
source [file join $here lib size.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizing/stagecheck.tcl ?-effort FILE? ?-lib DIR? ?-work DIR? ?-pending FILE? ?-solution FILE?"
    exit 2
}

lassign [lace::options [dict create -effort build/sizing/effort.csv -lib lib -work build/sizing/stage -pending signoff/pending -solution build/sizing/solution.dict] $argv] settings names
if {[llength $names]} {
    usage
}

set cornerName slow_1p08V_125C
set bound 30.0

# Name each figure's row of the open list
set owned miss:sizing:stage_model*
set figures {
    LHGEN4_X1 "LHGEN4_X1 CLK to hn4"
    INVHS_X1 "INVHS_X1 hn4 to h4"
    stage1 "stage 1 in all"
}
set keys [lmap {name label} $figures {string cat miss:sizing:stage_model: $name}]
set missed {}

set failed [catch {
    set corner [lace::corner::get $cornerName]
    set vdd [dict get $corner vdd]
    set model [lace::sizing::setup [dict get $settings -effort] [dict get $settings -lib] $cornerName]

    # Read the sizes that size.tcl chose and predict the two stages of stage 1
    set sizes [lace::sizing::derive $model [lace::sizing::readSolution [dict get $settings -solution]]]
    puts "stagecheck: [dict get $settings -solution] at $cornerName"
    set table [lace::sizing::devices $model $sizes [dict get [lace::sizing::tree $model $sizes] inner]]
    set result [lace::sizing::path $model $sizes]
    set loads [lace::sizing::loads $model [dict get $result sizes]]
    set predicted [lmap entry [lrange [dict get $result stages] 0 1] {dict get [lindex $entry 3] ps}]

    # Write the deck: the deepest path of LHGEN4_X1 into INVHS_X1 and NAND2HS_X1, the rest of h4 as an inverter
    set folder [dict get $settings -work]
    file mkdir $folder
    set lines [list "* LHGEN4_X1 and INVHS_X1 as sized, slow corner" [lace::corner::header $corner]]
    foreach cell {LHGEN4_X1 INVHS_X1 NAND2HS_X1} {
        lappend lines [lace::sizing::subckt $table $cell]
    }
    set unitGate $lace::sizing::unitGate
    set h4Gates [expr {[dict get $loads h4] - [lace::sizing::Gate $model [expr {$lace::sizing::staticWire * $lace::sizing::localLength}]]}]
    set loadN [format %.3f [expr {$h4Gates * $lace::sizing::unitN / $unitGate}]]
    set loadP [format %.3f [expr {$h4Gates * $lace::sizing::unitP / $unitGate}]]
    lappend lines ".subckt LOAD A VDD VSS" "XMN Y A VSS VSS sg13_lv_nmos w=${loadN}u l=0.13u ng=1 m=1" \
        "XMP Y A VDD VDD sg13_lv_pmos w=${loadP}u l=0.13u ng=1 m=1" ".ends"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"

    # CLK rises at 1 ns with the benches' 100 ps ramp from 20 to 80%
    set ramp [expr {100e-12 / 0.6}]
    lappend lines [format "vclk clk 0 pwl(0 0 1n 0 %.6gn %s 4n %s)" [expr {(1e-9 + $ramp) * 1e9}] $vdd $vdd]
    lappend lines "va0 a0 0 0" "vb0 b0 0 0" "va1 a1 0 $vdd" "vb1 b1 0 0" "va2 a2 0 $vdd" "vb2 b2 0 0" "va3 a3 0 $vdd" "vb3 b3 0 $vdd"
    lappend lines "xgen a0 b0 a1 b1 a2 b2 a3 b3 clk hn4 vdd vss LHGEN4_X1" "xhalf hn4 h4 vdd vss INVHS_X1" \
        "xnand hn4 vdd q4 vdd vss NAND2HS_X1" "xload h4 vdd vss LOAD"
    lappend lines [format "chn4 hn4 0 %.4gf" [expr {$lace::sizing::dynamicWire * $lace::sizing::localLength}]] \
        [format "ch4 h4 0 %.4gf" [expr {$lace::sizing::staticWire * $lace::sizing::localLength}]] \
        [format "cq4 q4 0 %.4gf" [expr {$lace::sizing::staticWire * $lace::sizing::localLength}]]
    set middle [expr {$vdd / 2.0}]
    lappend lines ".option method=gear reltol=1e-4" .control "tran 0.5p 4n 0 1p" \
        "meas tran node trig v(clk) val=$middle rise=1 targ v(hn4) val=$middle fall=1" \
        "meas tran half trig v(hn4) val=$middle fall=1 targ v(h4) val=$middle rise=1" \
        "echo $::lace::spice::endMark" quit .endc .end
    set deck [lace::spice::write $folder stage1 [join $lines \n]]
    lace::spice::limit 1
    set log [lindex [lace::spice::run [list $deck]] 0]
    set measured [lace::spice::measures $log {node half} "the stage-1 deck"]

    # Compare each stage and their sum
    puts [format "%-22s %12s %12s %8s" figure "model ps" "ngspice ps" error]
    set simulated [list [expr {[dict get $measured node] * 1e12}] [expr {[dict get $measured half] * 1e12}]]
    lappend predicted [tcl::mathop::+ {*}$predicted]
    lappend simulated [tcl::mathop::+ {*}$simulated]
    foreach {name label} $figures key $keys model $predicted measured $simulated {
        lassign [lace::effort::within $model $measured $bound] error inside
        if {!$inside} {
            lappend missed $key
        }
        puts [format "%-22s %12.1f %12.1f %+7.1f%%%s" $label $model $measured $error [expr {$inside ? "" : "  MISS"}]]
    }

    # Hold the misses to this check's rows of the open list
    lace::reconcile [dict get $settings -pending] $owned $keys $missed
} message]
if {$failed} {
    puts stderr "stagecheck FAIL: $message"
    exit 1
}
if {[llength $missed]} {
    puts "stagecheck MISS: [llength $missed] of the [llength $keys] figures differ from ngspice by more than $bound%,\
        listed as [join $missed {, }]"
} else {
    puts "stagecheck PASS: the model's stage 1 lies within $bound% of ngspice"
}
