# Stage check run end to end

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $project tests cases sizing]
set scratch [file join $project build sizing tests stagecheck]
source [file join $project char lace.tcl]
source [file join $project sizing lib effort.tcl]
source [file join $project sizing lib size.tcl]
source [file join $project tests process.tcl]

set effort [file join $cases effort_table.csv]
set library [file join $cases stage_lib]
set solution [file join $cases solution_good.dict]

# Put the stand-in ngspice first on PATH, copied so that it runs whatever mode the checkout gave it
set bin [file join $scratch bin]
file mkdir $bin
file copy -force [file join $cases ngspice_standin.sh] [file join $bin ngspice]
file attributes [file join $bin ngspice] -permissions 0755
set empty [file join $scratch empty]
file mkdir $empty

# Work out the model's two stages as the script does
set model [lace::sizing::setup $effort $library slow_1p08V_125C]
set sizes [lace::sizing::derive $model [lace::sizing::readSolution $solution]]
set predicted [lmap entry [lrange [dict get [lace::sizing::path $model $sizes] stages] 0 1] {dict get [lindex $entry 3] ps}]
puts "stagecheck.test: model stages [join [lmap value $predicted {format %.2f $value}] { and }] ps"

# Give the stand-in the measures that put each stage off the model by the given percentages
proc off {node half} {
    lassign $::predicted first second
    return [format "node=%.10e half=%.10e" [expr {$first / (1 + $node / 100.0) * 1e-12}] [expr {$second / (1 + $half / 100.0) * 1e-12}]]
}

# Run the script on the cases and return its exit code and last line
proc stagecheck {pending measures {path ""}} {
    set saved [list $::env(PATH) [expr {[info exists ::env(STANDIN_MEASURES)] ? $::env(STANDIN_MEASURES) : ""}]]
    set ::env(PATH) [expr {$path eq "" ? "$::bin:$::env(PATH)" : $path}]
    set ::env(STANDIN_MEASURES) $measures
    try {
        lassign [exitStatus [info nameofexecutable] [file join $::project sizing stagecheck.tcl] -effort $::effort -lib $::library \
            -solution $::solution -work [file join $::scratch work] -pending [file join $::cases $pending]] code output
    } finally {
        lassign $saved ::env(PATH) ::env(STANDIN_MEASURES)
    }
    set ::output $output
    return [list $code [lindex [split [string trimright $output \n] \n] end]]
}

test stage-pass {every figure on the model and no row passes} -body {
    stagecheck pending_stage_none.txt [off 0 0]
} -result {0 {stagecheck PASS: the model's stage 1 lies within 30.0% of ngspice}}

test stage-listed-miss {a listed miss passes as a miss} -body {
    stagecheck pending_stage_invhs.txt [off 0 -57]
} -result {0 {stagecheck MISS: 1 of the 3 figures differ from ngspice by more than 30.0%, listed as miss:sizing:stage_model:INVHS_X1}}

test stage-rows {each figure is printed with its error, a miss marked} -body {
    stagecheck pending_stage_invhs.txt [off 0 -57]
    list [regexp -line {^LHGEN4_X1 CLK to hn4 +[0-9.]+ +[0-9.]+ +[-+]0\.0%$} $output] \
        [regexp -line {^INVHS_X1 hn4 to h4 +[0-9.]+ +[0-9.]+ +-57\.0%  MISS$} $output] \
        [regexp -line {^stage 1 in all +[0-9.]+ +[0-9.]+ +-[0-9.]+%$} $output]
} -result {1 1 1}

test stage-unlisted-miss {a miss without its row fails} -body {
    stagecheck pending_stage_none.txt [off 0 -57]
} -match glob -result {1 {stagecheck FAIL: miss:sizing:stage_model:INVHS_X1 misses and is not in */pending_stage_none.txt}}

test stage-stale {a listed figure within the bound fails} -body {
    stagecheck pending_stage_invhs.txt [off 0 0]
} -match glob -result {1 {stagecheck FAIL: miss:sizing:stage_model:INVHS_X1 meets its bound, so it must leave */pending_stage_invhs.txt}}

test stage-other-miss {one figure listed while another misses fails, whichever is listed} -body {
    list [stagecheck pending_stage_invhs.txt [off 40 -57]] [stagecheck pending_stage_lhgen4.txt [off 0 -57]]
} -match glob -result {{1 {stagecheck FAIL: miss:sizing:stage_model:LHGEN4_X1 misses and is not in */pending_stage_invhs.txt}}\
    {1 {stagecheck FAIL: miss:sizing:stage_model:INVHS_X1 misses and is not in */pending_stage_lhgen4.txt; miss:sizing:stage_model:LHGEN4_X1 meets its bound, so it must leave */pending_stage_lhgen4.txt}}}

test stage-old-key {the bare key of the whole check fails, even beside the true miss} -body {
    stagecheck pending_stage_old.txt [off 0 -57]
} -match glob -result {1 {stagecheck FAIL: miss:sizing:stage_model in */pending_stage_old.txt names no figure of this check}}

test stage-inside {every figure 29.9% off the model passes, on either side} -body {
    list [stagecheck pending_stage_none.txt [off 29.9 29.9]] [stagecheck pending_stage_none.txt [off -29.9 -29.9]]
} -result {{0 {stagecheck PASS: the model's stage 1 lies within 30.0% of ngspice}} {0 {stagecheck PASS: the model's stage 1 lies within 30.0% of ngspice}}}

test stage-past {every figure 30.1% off the model misses, on either side} -body {
    list [stagecheck pending_stage_all.txt [off 30.1 30.1]] [stagecheck pending_stage_all.txt [off -30.1 -30.1]] \
        [lindex [stagecheck pending_stage_none.txt [off -30.1 -30.1]] 0]
} -result [list {0 {stagecheck MISS: 3 of the 3 figures differ from ngspice by more than 30.0%, listed as miss:sizing:stage_model:LHGEN4_X1, miss:sizing:stage_model:INVHS_X1, miss:sizing:stage_model:stage1}} \
    {0 {stagecheck MISS: 3 of the 3 figures differ from ngspice by more than 30.0%, listed as miss:sizing:stage_model:LHGEN4_X1, miss:sizing:stage_model:INVHS_X1, miss:sizing:stage_model:stage1}} 1]

test stage-past-one {one stage 30.1% off misses alone, and fails without its row} -body {
    list [stagecheck pending_stage_lhgen4.txt [off 30.1 0]] [stagecheck pending_stage_invhs.txt [off 0 -30.1]] \
        [stagecheck pending_stage_none.txt [off 0 30.1]]
} -match glob -result {{0 {stagecheck MISS: 1 of the 3 figures differ from ngspice by more than 30.0%, listed as miss:sizing:stage_model:LHGEN4_X1}}\
    {0 {stagecheck MISS: 1 of the 3 figures differ from ngspice by more than 30.0%, listed as miss:sizing:stage_model:INVHS_X1}}\
    {1 {stagecheck FAIL: miss:sizing:stage_model:INVHS_X1 misses and is not in */pending_stage_none.txt}}}

test stage-garbled {a measure that is no number fails} -body {
    stagecheck pending_stage_none.txt [string map {e-10 e-1O} [off 0 0]]
} -match glob -result {1 {stagecheck FAIL: measurement node in the stage-1 deck is not a number: "*e-1O"}}

test stage-missing {a measure that ngspice does not print fails} -body {
    stagecheck pending_stage_none.txt [lindex [off 0 0] 0]
} -result {1 {stagecheck FAIL: measurement half is missing from the stage-1 deck}}

test stage-failed {a measure that ngspice reports as failed fails} -body {
    stagecheck pending_stage_none.txt "[lindex [off 0 0] 0] half=failed"
} -match glob -result {1 {stagecheck FAIL: ngspice failed in the stage-1 deck: half*=*failed}}

test stage-no-ngspice {no ngspice on PATH fails} -body {
    stagecheck pending_stage_none.txt [off 0 0] $empty
} -result {1 {stagecheck FAIL: ngspice is not on PATH}}

test stage-no-list {a missing open list fails} -body {
    stagecheck absent.txt [off 0 0]
} -match glob -result {1 {stagecheck FAIL: no open list */absent.txt}}

cleanupTests
