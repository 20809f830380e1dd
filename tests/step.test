# ============================================================================
# step.test  pump step against the hand calculation
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set cases [file join $here cases]
set round [mapgm::sizes::read [file join $cases hand_sizes.spice]]

# The geometric mirror ratio leaves out the master's shorter length and
# the wiring on y, which move the step by some 15 %. A band of 30 % still
# fails a step of half or twice the hand value.
set tolerance 0.3

# hand calculation on round sizes
test step-1.1 {drawn store of a 10 x 10 um MiM} -body {
    format %.2f [mapgm::hand::store $round]
} -result 207.60

test step-1.2 {down path mirrors the reference by 1:10} -body {
    format %.4g [mapgm::hand::pump $round 1e-9 down]
} -result 1e-10

test step-1.3 {up path mirrors the reference by 1:20} -body {
    format %.4g [mapgm::hand::pump $round 1e-9 up]
} -result 5e-11

test step-1.4 {step is I t over C in mV} -body {
    list [format %.2f [mapgm::hand::step $round 1e-9 down]] \
        [format %.2f [mapgm::hand::step $round 1e-9 up]]
} -result {481.70 240.85}

test step-1.5 {an unknown path is refused} -body {
    mapgm::hand::pump $round 1e-9 sideways
} -returnCodes error -match glob -result {unknown pump path sideways*}

test step-1.6 {sizes without the store fail by name} -body {
    mapgm::hand::store [mapgm::sizes::read [file join $cases hand_nocap.spice]]
} -returnCodes error -match glob -result {*cap_w*}

# agreement band
test step-2.1 {just inside the band on both sides} -body {
    list [format %.2f [mapgm::hand::agree 1.29 1.0 $tolerance]] \
        [format %.2f [mapgm::hand::agree 0.71 1.0 $tolerance]]
} -result {1.29 0.71}

test step-2.2 {just above the band fails} -body {
    mapgm::hand::agree 1.31 1.0 $tolerance
} -returnCodes error -match glob -result {*1.31 times*}

test step-2.3 {just below the band fails} -body {
    mapgm::hand::agree 0.69 1.0 $tolerance
} -returnCodes error -match glob -result {*0.69 times*}

test step-2.4 {twice and half the hand value fail} -body {
    list [catch {mapgm::hand::agree 2.0 1.0 $tolerance}] \
        [catch {mapgm::hand::agree 0.5 1.0 $tolerance}]
} -result {1 1}

test step-2.5 {a step of the wrong sign fails} -body {
    mapgm::hand::agree -1.0 1.0 $tolerance
} -returnCodes error -match glob -result {*-1.00 times*}

test step-2.6 {a missing measurement fails} -body {
    mapgm::hand::agree "" 1.0 $tolerance
} -returnCodes error -match glob -result {*not a number}

# step bench at tt against the hand value
set bench [file join $root benches step.sp]
set sizes [mapgm::sizes::read [file join $root spice lvq_sizes.spice]]
set corners [mapgm::ngspice::corners [file join $root signoff lvq_column.limits.toml]]
set folder [file join $root build tests step]

test step-3.1 {up and down steps of the cell agree with I t / C} -body {
    set deck [mapgm::ngspice::deck $bench [mapgm::ngspice::corner $corners tt] \
        [lmap cell {lvq_cell lvq_pumpbias lvq_learn} {file join $root spice $cell.spice}]]
    set figures [mapgm::ngspice::figures [mapgm::ngspice::run $deck $folder]]
    set found {}
    foreach {figure path} {up_mv up down_mv down} {
        set expected [mapgm::hand::step $sizes 1e-9 $path]
        foreach measured [mapgm::ngspice::values $figures $figure] {
            lappend found [expr {[mapgm::hand::agree $measured $expected $tolerance] > 0}]
        }
    }
    set found
} -result {1 1 1 1 1 1}

# The pump moves a few femtocoulombs a step, so the steps are read to a
# few percent only if the integration is tight enough. This case runs
# the bench at ff_hot at the default reltol and at 1e-5.
test step-4.1 {the step bench at ff_hot reads each step within 0.05 mV of the same bench at reltol 1e-5} -body {
    set jobs {}
    foreach tolerance {default 1e-5} {
        set deck [mapgm::ngspice::deck $bench [mapgm::ngspice::corner $corners ff_hot] \
            [lmap cell {lvq_cell lvq_pumpbias lvq_learn} {file join $root spice $cell.spice}]]
        if {$tolerance ne "default"} {
            set deck [string map [list "\n.temp " "\n.option reltol=$tolerance\n.temp "] $deck]
        }
        lappend jobs [list $tolerance $deck [file join $folder reltol-$tolerance]]
    }
    set results [mapgm::ngspice::batch $jobs]
    set loose [mapgm::ngspice::figures [dict get $results default]]
    set tight [mapgm::ngspice::figures [dict get $results 1e-5]]
    set apart {}
    foreach figure {up_mv down_mv} {
        foreach a [mapgm::ngspice::values $loose $figure] b [mapgm::ngspice::values $tight $figure] {
            if {abs($a - $b) > 0.05} {
                lappend apart [format "%s %.3f against %.3f" $figure $a $b]
            }
        }
    }
    set apart
} -output {*} -match glob -result {}

cleanupTests
