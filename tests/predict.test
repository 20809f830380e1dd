# ============================================================================
# predict.test  prediction check and the outputs it reads
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require mapgm 0.1

set cases [file join $here cases]

proc readCase {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# agreement band
test predict-1.1 {just inside the band on both sides} -body {
    list [format %.3f [mapgm::predict::agree 1.249 1.0 0.25]] \
        [format %.3f [mapgm::predict::agree 0.751 1.0 0.25]]
} -result {1.249 0.751}

test predict-1.2 {just above the band fails} -body {
    mapgm::predict::agree 1.251 1.0 0.25
} -returnCodes error -match glob -result {*1.251 times*}

test predict-1.3 {just below the band fails} -body {
    mapgm::predict::agree 0.749 1.0 0.25
} -returnCodes error -match glob -result {*0.749 times*}

test predict-1.4 {a prediction of the wrong sign fails} -body {
    mapgm::predict::agree -1.0 1.0 0.25
} -returnCodes error -match glob -result {*-1.000 times*}

test predict-1.5 {a figure that is no number fails} -body {
    mapgm::predict::agree 1.0 nan 0.25
} -returnCodes error -result {"nan" is not a number}

# comparison table
test predict-2.1 {rows that agree give the table} -body {
    llength [mapgm::predict::compare {{a 1.0 1.1} {b 2.0 1.9}} 0.25]
} -result 3

test predict-2.2 {one row outside fails the check and names it} -body {
    mapgm::predict::compare {{a 1.0 1.1} {b 2.0 1.0}} 0.25
} -returnCodes error -match glob -result "prediction check failed:\nrow b disagrees: predicted 2 is 2.000 times*"

test predict-2.3 {a prediction that could not be made fails by name} -body {
    mapgm::predict::compare {{offset {failed {look-up outside a table}} 1.0}} 0.25
} -returnCodes error -match glob -result "prediction check failed:\nrow offset not predicted: look-up outside a table*"

# The gm/ID fault must be caught by the asymmetry row's disagreement, so
# the text it is judged on must not come from a refusal.
test predict-2.3a {a refusal of the asymmetry row prints another text than its disagreement} -body {
    set refused [catch {mapgm::predict::compare [list [list "asymmetry sigma %" {failed {look-up outside a table}} -]] 0.25} refusal]
    set failed [catch {mapgm::predict::compare {{"asymmetry sigma %" 0.0105 6.61}} 0.25} disagreement]
    set says "row asymmetry sigma % disagrees"
    list $refused $failed [string first $says $refusal] [expr {[string first $says $disagreement] >= 0}]
} -result {1 1 -1 1}

test predict-2.4 {a row of the wrong shape fails} -body {
    mapgm::predict::compare {{a 1.0}} 0.25
} -returnCodes error -match glob -result {prediction check failed: cannot read row*}

test predict-2.5 {no rows fail} -body {
    mapgm::predict::compare {} 0.25
} -returnCodes error -result {prediction check failed: nothing to compare}

test predict-2.6 {a missing run output fails its row} -body {
    mapgm::predict::compare {{ktc 7e-5 {}}} 0.25
} -returnCodes error -match glob -result "prediction check failed:\nrow ktc disagrees: \"\" is not a number*"

# step bench output
test predict-3.1 {steps are read level by level} -body {
    mapgm::predict::steps [mapgm::ngspice::figures [readCase predict_step.out]] {0.6 1.0 1.4}
} -result {0.6 {up 4.7524 down 4.5434} 1.0 {up 4.7451 down 4.722} 1.4 {up 4.69 down 4.849}}

test predict-3.2 {a bench with fewer levels than asked fails} -body {
    mapgm::predict::steps [mapgm::ngspice::figures [readCase predict_step.out]] {0.5 0.6 1.0 1.4}
} -returnCodes error -match glob -result {*3 up and 3 down steps for 4 levels}

# delay bench output
test predict-3.3 {the decision times are the second column's, up and down} -body {
    mapgm::predict::decisions [mapgm::ngspice::figures [readCase predict_delay.out]]
} -result {up 4.58 down 5.38}

test predict-3.4 {a delay bench with a column missing fails} -body {
    set text [join [lrange [split [readCase predict_delay.out] \n] 0 18] \n]
    mapgm::predict::decisions [mapgm::ngspice::figures $text]
} -returnCodes error -match glob -result {the delay bench prints rise_2mv_us 2 times*}

test predict-3.5 {a garbled decision time fails} -body {
    set text [string map {"fall_2mv_us = 5.38" "fall_2mv_us = 5.3x"} [readCase predict_delay.out]]
    mapgm::predict::decisions [mapgm::ngspice::figures $text]
} -returnCodes error -result {output line 16: figure fall_2mv_us has no number ("5.3x")}

# Monte Carlo output
test predict-4.1 {signed asymmetry of each sample and level} -body {
    set values [mapgm::predict::asymmetry [mapgm::ngspice::figures [readCase predict_mc.out]] {0.6 1.4}]
    dict map {level list} $values {lmap value $list {format %.3f $value}}
} -result {0.6 {-22.222 22.222} 1.4 {4.878 -4.878}}

test predict-4.2 {pooled sigma about each level's mean} -body {
    format %.4f [mapgm::predict::Pooled {a {-1 1} b {9 11}}]
} -result 1.4142

test predict-4.3 {a sample without its down step fails} -body {
    mapgm::predict::asymmetry [mapgm::ngspice::figures [readCase predict_mc_short.out]] {0.6 1.4}
} -returnCodes error -match glob -result {sample 1 prints 2 up and 1 down steps*}

test predict-4.4 {output without samples fails} -body {
    mapgm::predict::asymmetry {up_mv 4 down_mv 4} {0.6}
} -returnCodes error -result {the Monte Carlo prints no sample}

# seed groups
test predict-6.1 {seeds fall into groups of nearly equal size} -body {
    mapgm::predict::seeds 10 4
} -result {{1 2 3} {4 5 6} {7 8 9} 10}

test predict-6.2 {no empty group is made} -body {
    mapgm::predict::seeds 3 4
} -result {1 2 3}

# unrolled deck
test predict-5.1 {each seed draws a sample and runs the block again} -body {
    set deck [mapgm::predict::unroll "t\n.option seed=1\nv1 a 0 1\n.control\nrun\nmeas x\necho y\n.endc\n.end" {3 4}]
    list [regexp -line {^\.option seed} $deck] [split $deck \n]
} -result {0 {t {v1 a 0 1} .control {setseed 3} reset run {echo sample = 3} {meas x} {echo y} {setseed 4} reset run {echo sample = 4} {meas x} {echo y} .endc .end}}

test predict-5.2 {a block that does not begin with run is refused} -body {
    mapgm::predict::unroll "t\n.control\nop\n.endc\n.end" {1}
} -returnCodes error -match glob -result {*does not begin with run}

test predict-5.3 {a deck without a control block is refused} -body {
    mapgm::predict::unroll "t\nv1 a 0 1\n.end" {1}
} -returnCodes error -match glob -result {*no single .control block*}

cleanupTests
