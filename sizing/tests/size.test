# Sizing model, table and schematic checks

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
set cases [file join $project tests cases sizing]
source [file join $project char lace.tcl]
source [file join $project cells template lace.tcl]
source [file join $project sizing lib effort.tcl]
source [file join $project sizing lib size.tcl]

# A model with round figures, so that stage delays can be worked out on paper
proc testModel {args} {
    set model [dict create corner slow_1p08V_125C tau 20.0 unit 3.72 gamma 0.66 \
        g {rise 1.0 fall 1.0} p {rise 0.8 fall 0.8} series {rise 1.5 fall 1.5} inner {rise 0.5 fall 0.5} \
        slew {rise {10.0 5.0} fall {10.0 5.0}}]
    foreach {path value} $args {
        dict set model {*}$path $value
    }
    return $model
}

proc near {value wanted {tolerance 1e-9}} {
    expr {abs($value - $wanted) <= $tolerance * max(1.0, abs($wanted))}
}

set sizes {stack1 1.5 hsP 2.24 stack2 1.5 aoiP 2.24 tgN 0.74 outN 0.74}

test size-series {one device has no penalty, each added one costs the second's} -body {
    set model [testModel]
    list [lace::sizing::series $model series fall 1] [lace::sizing::series $model series fall 2] [lace::sizing::series $model series fall 5]
} -result {1.0 1.5 3.0}

test size-series-empty {a stack of no device fails} -body {
    lace::sizing::series [testModel] series fall 0
} -returnCodes error -match glob -result {a stack needs one or more devices*}

test size-stage-unit {the unit inverter at a fanout of four gives 4g + p} -body {
    set stage [lace::sizing::stage [testModel] fall 0.74 1.86 {1.86} [expr {4 * 1.86}]]
    list [near [dict get $stage tau] 4.8] [near [dict get $stage ps] 96.0] [near [dict get $stage h] 4.0]
} -result {1 1 1}

test size-stage-edges {a rising stage takes the rising figures and the PMOS unit} -body {
    set model [testModel g {rise 2.0 fall 1.0} p {rise 1.0 fall 0.5}]
    set rise [lace::sizing::stage $model rise 1.12 1.86 {1.86} [expr {4 * 1.86}]]
    set fall [lace::sizing::stage $model fall 0.74 1.86 {1.86} [expr {4 * 1.86}]]
    list [near [dict get $rise tau] 9.0] [near [dict get $fall tau] 4.5]
} -result {1 1}

test size-stage-stack {a footed stack of five, twice the unit width, hand value} -body {
    # g = 1 * 3.0 * (0.74 / 1.48) * (1.48 / 1.86)
    # p = 0.8 * (0.74 / 1.48) * (3.0 * 3.0 + 0.5 * (2.5 + 2.0 + 1.5 + 1.0) * 1.0) / 1.86
    set stage [lace::sizing::stage [testModel] fall 1.48 1.48 {3.0 1.0 1.0 1.0 1.0} 7.44]
    list [near [dict get $stage g] [expr {1.5 * 1.48 / 1.86}]] [near [dict get $stage p] [expr {0.4 * 12.5 / 1.86}]]
} -result {1 1}

test size-stage-bad {a zero width, an unknown edge, no drains or a garbled drain fails} -body {
    list [catch {lace::sizing::stage [testModel] fall 0 1.86 {1.86} 7.44} width] $width \
        [catch {lace::sizing::stage [testModel] up 0.74 1.86 {1.86} 7.44} edge] $edge \
        [catch {lace::sizing::stage [testModel] fall 0.74 1.86 {} 7.44} drains] $drains \
        [catch {lace::sizing::stage [testModel] fall 0.74 1.86 {1.86 x} 7.44} drain] $drain
} -result {1 {a stage needs a positive width, not "0"} 1 {a stage edge is rise or fall, not "up"}\
    1 {a stage needs the drains of one or more nodes} 1 {a stage needs a positive drain, not "x"}}

# An effort table from round figures: every delay is tau (g h + p) of its gate and edge
proc roundTable {nandFallP} {
    set points {}
    foreach {corner tau} {typ_1p20V_25C 14.0 slow_1p08V_125C 22.0} {
        foreach {gate pin gr pr gf pf} [list inv A 1.0 0.8 1.0 0.8 nand2 A 1.2 1.4 1.3 1.6 nand2 B 1.2 1.6 1.4 $nandFallP \
                nor2 A 1.6 2.4 1.4 1.8 nor2 B 1.5 1.8 1.4 1.5] {
            foreach h {1 2 3 4 6} {
                dict set points $corner $gate $pin $h [dict create rise [expr {$tau * ($gr * $h + $pr)}] \
                    fall [expr {$tau * ($gf * $h + $pf)}] slewRise [expr {$tau * (1.1 * $h + 0.9)}] slewFall [expr {$tau * ($h + 0.8)}]]
            }
        }
    }
    return [lace::effort::analyse $points]
}

test size-model {the model takes the worst pins' series penalties and weighs the inner node} -body {
    set model [lace::sizing::model [roundTable 2.2] slow_1p08V_125C 3.7]
    # inner weight of a fall: (2.2 * 1.86 / 0.8 - 1.4 * 2.98) / 1.48
    list [near [dict get $model series fall] 1.4 1e-6] [near [dict get $model series rise] 1.6 1e-6] \
        [near [dict get $model inner fall] [expr {(2.2 * 1.86 / 0.8 - 1.4 * 2.98) / 1.48}] 1e-6] [near [dict get $model tau] 22.0 1e-6]
} -result {1 1 1 1}

test size-model-light {a NAND2 too fast for its inner node fails} -body {
    lace::sizing::model [roundTable 1.0] slow_1p08V_125C 3.7
} -returnCodes error -match glob -result {the inner node of the kit's two-high stack weighs * for a fall, not a positive share}

test size-model-capacitance {a unit capacitance that is no positive number fails} -body {
    lace::sizing::model [roundTable 2.2] slow_1p08V_125C 0
} -returnCodes error -match glob -result {the unit inverter's input capacitance must be a positive number*}

test size-keeper-length {the keeper's length gives at most a tenth of the stack's conductance} -body {
    set model [testModel]
    set length [lace::sizing::keeperLength $model 5 1.5]
    set factor [lace::sizing::keeper $model 5 1.5 0.30 $length]
    list [expr {$factor <= 1.0 / 0.9 + 1e-9}] [expr {$factor > 1.0 / 0.9 - 0.002}]
} -result {1 1}

test size-keeper-strong {a keeper as strong as its stack fails} -body {
    lace::sizing::keeper [testModel] 1 0.19 0.30 0.13
} -returnCodes error -match glob -result {a keeper of 0.30/0.13 holds*}

test size-skewed {a high-skew pull-down is half the balancing width, never below the least device} -body {
    set model [testModel series {rise 1.0 fall 1.0}]
    list [lace::sizing::skewed $model 2.24 1 1] [lace::sizing::skewed $model 0.40 1 1]
} -result {0.74 0.3}

test size-fingers {a finger holds up to the band, one step more takes two} -body {
    list [lace::sizing::fingers nmos 1.71] [lace::sizing::fingers nmos 1.72] [lace::sizing::fingers pmos 1.70] [lace::sizing::fingers pmos 1.71]
} -result {1 2 1 2}

test size-fingers-grid {a width that three fingers would put off the grid takes four} -body {
    lace::sizing::fingers pmos 4.48
} -result 4

test size-fingers-none {a width that no finger count puts on the grid fails} -body {
    lace::sizing::fingers pmos 1.7025
} -returnCodes error -match glob -result {a pmos of 1.7025 um splits into no fingers*}

test size-select-rise {the sum select takes its slower edge, here the rising one} -body {
    set result [lace::sizing::path [testModel g {rise 2.0 fall 1.0}] $sizes]
    lindex [dict get $result stages] 4 2
} -result rise

test size-select-fall {the sum select takes its slower edge, here the falling one} -body {
    set result [lace::sizing::path [testModel g {rise 1.0 fall 2.0}] $sizes]
    lindex [dict get $result stages] 4 2
} -result fall

test size-path-segments {each segment is the sum of its stages} -body {
    set result [lace::sizing::path [testModel] $sizes]
    set sums {stage1 0.0 stage2 0.0 sum 0.0}
    foreach entry [dict get $result stages] {
        dict set sums [lindex $entry 1] [expr {[dict get $sums [lindex $entry 1]] + [dict get [lindex $entry 3] ps]}]
    }
    list [near [dict get $sums stage1] [dict get $result segments stage1]] [near [dict get $sums sum] [dict get $result segments sum]] \
        [near [dict get $result total] [tcl::mathop::+ {*}[dict values $sums]]]
} -result {1 1 1}

test size-precharge-stage1 {a narrow stage-1 precharge device makes a stage-1 half the last} -body {
    dict get [lace::sizing::precharge [testModel] [dict merge $sizes {pre1 0.30 pre2 1.70}]] last
} -match regexp -result {INVHS_X1|NAND2HS_X1}

test size-precharge-stage2 {a narrow stage-2 precharge device makes a stage-2 half the last} -body {
    dict get [lace::sizing::precharge [testModel] [dict merge $sizes {pre1 1.70 pre2 0.30}]] last
} -match regexp -result {AOI21HS_X1|INV_X1}

# The tree with the least latency whose slew at the pins is within the limit
proc leavesAt {limit} {
    set saved $lace::sizing::budgets
    dict set lace::sizing::budgets slew $limit
    set model [testModel]
    set tree [lace::sizing::tree $model [dict merge $::sizes {pre1 0.5 pre2 0.5}]]
    set lace::sizing::budgets $saved
    return $tree
}

test size-tree-limit {a slew just past the limit rules that tree out} -body {
    set free [leavesAt 1000]
    set limit [expr {[dict get $free slew] - 0.01}]
    set held [leavesAt $limit]
    list [expr {[dict get $held slew] <= $limit}] [expr {[dict get $held latency] >= [dict get $free latency]}]
} -result {1 1}

test size-verdict {a figure equal to its budget meets it, one just over misses} -body {
    list [lace::sizing::verdict 480 480] [lace::sizing::verdict 480.01 480] [catch {lace::sizing::verdict n/a 480} message] $message
} -result {met missed 1 {a verdict needs numbers, not "n/a"}}

test size-read {a table reads back by cell and device} -body {
    set table [lace::sizing::read [file join $cases sizes_good.txt]]
    list [dict get $table INV_X1 MP w] [dict get $table LHGEN4_X1 MPK l] [dict get $table INV_X1 MN kind]
} -result {1.120 0.490 nmos}

foreach {name file pattern} {
    missing absent.txt {no sizing table *}
    garbled sizes_garbled.txt {*line 2: unparsed row*}
    number sizes_number.txt {*"0.74o" is not a positive size}
    twice sizes_twice.txt {*a second row for INV_X1 MN}
    kind sizes_kind.txt {*unknown kind nfet}
    empty sizes_empty.txt {*holds no device}
} {
    test size-read-$name "a bad table fails: $name" -body {
        lace::sizing::read [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

set table [lace::sizing::read [file join $cases sizes_good.txt]]
foreach {name file wanted} {
    good inv_good.spice {}
    wide inv_wide.spice {{INV_X1 MN has w = 0.745 um, the table says 0.740 um}}
    long inv_long.spice {{INV_X1 MP has l = 0.135 um, the table says 0.130 um}}
    extra inv_extra.spice {{INV_X1 MN2 is not in the sizing table}}
    missing inv_missing.spice {{INV_X1 MP of the sizing table is missing from the schematic}}
    kinds inv_kinds.spice {{INV_X1 MN is pmos, the table says nmos} {INV_X1 MP is nmos, the table says pmos}}
    fingers inv_fingers.spice {{INV_X1 MP has 2 fingers, the table says 1}}
} {
    test size-hold-$name "a schematic is held to the table: $name" -body {
        lace::sizing::hold $table INV_X1 [lace::read_netlist [file join $cases $file]]
    } -result $wanted
}

test size-hold-bad-fingers {a finger count that is no number fails} -body {
    lace::read_netlist [file join $cases inv_no_fingers.spice]
} -returnCodes error -match glob -result {device MN * has ng = x, not a finger count}

test size-hold-absent {a cell that the table lacks is named} -body {
    lace::sizing::hold $table NAND2HS_X1 [lace::read_netlist [file join $cases inv_good.spice]]
} -result {{NAND2HS_X1 is not in the sizing table}}

test size-within {a figure just inside the bound passes, one just past it fails, on either side} -body {
    list [lindex [lace::effort::within 129.9 100 30] 1] [lindex [lace::effort::within 130.1 100 30] 1] \
        [lindex [lace::effort::within 70.1 100 30] 1] [lindex [lace::effort::within 69.9 100 30] 1]
} -result {1 0 1 0}

test size-within-bad {a zero reference or a word fails} -body {
    list [catch {lace::effort::within 1 0 30} zero] $zero [catch {lace::effort::within 1x 100 30} word] $word
} -result {1 {a comparison needs a positive reference, not 0} 1 {a comparison needs numbers, not "1x"}}

test size-within-nan {a figure that is not a number fails as one} -body {
    lace::effort::within nan 100 30
} -returnCodes error -result {a comparison needs numbers, not "nan"}

test size-within-infinite {an infinite figure or reference fails} -body {
    list [catch {lace::effort::within Inf 100 30} first] $first [catch {lace::effort::within 100 -inf 30} second] $second
} -result {1 {a comparison needs numbers, not "Inf"} 1 {a comparison needs numbers, not "-inf"}}

test size-solution {a solution reads back, and the sizes that follow from it are filled in} -body {
    set sizes [lace::sizing::readSolution [file join $cases solution_good.dict]]
    list [dict get $sizes stack1] [dict get $sizes nandP] [dict exists [lace::sizing::derive [testModel] $sizes] keeperL1]
} -result {1.46 1.15 1}

foreach {name file pattern} {
    missing absent.dict {no sizing solution *}
    short solution_short.dict {* has no size nandP}
    negative solution_negative.dict {*unparsed row "hsP -3.02"}
    twice solution_twice.dict {*a second row for tgN}
} {
    test size-solution-$name "a bad solution fails: $name" -body {
        lace::sizing::readSolution [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test size-solution-roundtrip {the written solution reads back unchanged} -body {
    set sizes [lace::sizing::readSolution [file join $cases solution_good.dict]]
    set path [file join $project build sizing tests solution.dict]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [lace::sizing::solutionText $sizes]
    close $channel
    expr {[lace::sizing::readSolution $path] eq $sizes}
} -result 1

cleanupTests
