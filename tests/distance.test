# ============================================================================
# distance.test  distance stage against its hand calculation
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set cases [file join $here cases]
set sizes [mapgm::sizes::read [file join $root spice lvq_sizes.spice]]
set nfet [mapgm::lut::table nfet_01v8 tt]
set pfet [mapgm::lut::table pfet_01v8_lvt tt]
set unit [expr {1e-9 / [mapgm::sizes::get $sizes dbias_m]}]

# The tables hold the gm/ID of a weak-inversion pair within a few percent,
# so a band of 30 % holds the slope and still fails a factor of 2.
set tolerance 0.3

# followers
test distance-1.1 {the outputs differ by the distance, whichever input is higher} -body {
    lassign [mapgm::hand::followers $nfet $sizes $unit 1.1 1.0 1.8] highMax highMin
    lassign [mapgm::hand::followers $nfet $sizes $unit 1.0 1.1 1.8] lowMax lowMin
    list [expr {$highMax > $highMin}] [expr {$lowMax > $lowMin}] \
        [expr {abs(($highMax - $highMin) - ($lowMax - $lowMin)) < 0.02}] \
        [expr {$highMax - $highMin > 0.03 && $highMax - $highMin < 0.1}]
} -result {1 1 1 1}

test distance-1.2 {the max output lies one gate-source voltage under the higher input} -body {
    lassign [mapgm::hand::followers $nfet $sizes $unit 1.1 1.0 1.8] smax smin
    expr {$smax > 0.2 && $smax < 1.1 && $smin < $smax}
} -result 1

# distance current
test distance-2.1 {z rises on both sides of x = y} -body {
    set middle [mapgm::hand::distance $nfet $pfet $sizes $unit 14e-9 1.0 1.0 1.8 0.3]
    set above [mapgm::hand::distance $nfet $pfet $sizes $unit 14e-9 1.1 1.0 1.8 0.3]
    set below [mapgm::hand::distance $nfet $pfet $sizes $unit 14e-9 0.9 1.0 1.8 0.3]
    list [expr {$above > $middle}] [expr {$below > $middle}]
} -result {1 1}

test distance-2.2 {z never exceeds the tail current} -body {
    set far [mapgm::hand::distance $nfet $pfet $sizes $unit 14e-9 1.5 1.0 1.8 0.3]
    expr {$far > 7e-9 && $far <= 14e-9}
} -result 1

test distance-2.3 {sizes without the pair fail by name} -body {
    mapgm::hand::distance $nfet $pfet [dict remove $sizes dpair_w] $unit 14e-9 1.1 1.0 1.8 0.3
} -returnCodes error -match glob -result {*dpair_w*}

# against the distance bench on the schematic at tt
set corners [mapgm::ngspice::corners [file join $root signoff lvq_column.limits.toml]]
set deck [mapgm::ngspice::deck [file join $root benches distance.sp] \
    [mapgm::ngspice::corner $corners tt] \
    [lmap cell {lvq_cell lvq_pumpbias lvq_learn} {file join $root spice $cell.spice}]]

# The bench's tail and sink unit come from the column's bias, so the hand
# calculation takes both from the bench.
test distance-3.1 {the slope at y = 1.0 V agrees with the hand calculation} -body {
    set folder [file join $root build tests distance]
    set figures [mapgm::ngspice::figures [mapgm::ngspice::run $deck $folder]]
    set tail [expr {1e-9 * [lindex [mapgm::ngspice::values $figures tail_na] 1]}]
    set unit [expr {1e-9 * [lindex [mapgm::ngspice::values $figures sink_unit_na] 1]}]
    set bench [lindex [mapgm::ngspice::values $figures slope_right_na_per_v] 1]
    set middle [mapgm::hand::distance $nfet $pfet $sizes $unit $tail 1.0 1.0 1.8 0.3]
    set above [mapgm::hand::distance $nfet $pfet $sizes $unit $tail 1.1 1.0 1.8 0.3]
    set hand [expr {1e9 * ($above - $middle) / 0.1}]
    set ratio [expr {$bench / $hand}]
    expr {$ratio > 1.0 - $tolerance && $ratio < 1.0 + $tolerance}
} -result 1

cleanupTests
