# ============================================================================
# offset.test  offset bench outputs, search deck and cross-check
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

# ramp output
test offset-1.1 {each level's offset from the ramp} -body {
    mapgm::offset::figures [readCase offset_ramp_good.out]
} -result {0.5 1.0 1.0 -0.4 1.5 0.25}

test offset-1.2 {a level printed twice fails} -body {
    mapgm::offset::figures [readCase offset_ramp_twice.out]
} -returnCodes error -result {the run prints offset_1p0_mv 2 times, not once}

test offset-1.3 {a missing level fails} -body {
    mapgm::offset::figures [readCase offset_ramp_missing.out]
} -returnCodes error -result {the output prints no figure offset_1p0_mv}

test offset-1.4 {a level without a number fails} -body {
    mapgm::offset::figures [readCase offset_ramp_garbled.out]
} -returnCodes error -match glob -result {*offset_1p0_mv has no number*}

# Monte Carlo output
test offset-2.1 {sigma and mean of each level by hand} -body {
    set found [mapgm::offset::sigmas [readCase offset_mc_good.out] 3]
    lmap level {0.5 1.0 1.5} {
        format "%.3f %.3f" [dict get $found $level sigma_mv] [dict get $found $level mean_mv]
    }
} -result {{1.000 2.000} {2.000 4.000} {0.500 0.500}}

test offset-2.2 {fewer samples than asked fail} -body {
    mapgm::offset::sigmas [readCase offset_mc_good.out] 4
} -returnCodes error -result {the output holds 3 samples, expected 4}

test offset-2.3 {equal values mean no mismatch was drawn} -body {
    mapgm::offset::sigmas [readCase offset_mc_equal.out] 2
} -returnCodes error -match glob -result {all 2 values of offset_0p5_mv are equal*}

test offset-2.4 {one sample gives no sigma} -body {
    mapgm::offset::sigmas [readCase offset_mc_good.out] 1
} -returnCodes error -match glob -result {a sigma needs at least 2 samples*}

# search deck
test offset-3.1 {sources turn to DC and the ramp's control block goes} -body {
    set deck [mapgm::offset::search_deck [readCase offset_deck.sp]]
    set lines [split $deck \n]
    list [lsearch -inline -regexp $lines {^Varm}] [lsearch -inline -regexp $lines {^Vx}] \
        [lsearch -inline -regexp $lines {^Vy}] [llength [lsearch -all -regexp $lines {^\+}]] \
        [llength [lsearch -all -regexp $lines {^\.tran}]] \
        [llength [lsearch -all -exact $lines run]] \
        [llength [lsearch -all -regexp $lines {^echo "offset_[0-9p]+_mv}]]
} -result {{Varm arm 0 0} {Vx x 0 0.5} {Vy xc1.y 0 0.5} 0 0 0 3}

test offset-3.2 {the devices stay in their order} -body {
    set deck [mapgm::offset::search_deck [readCase offset_deck.sp]]
    lsearch -inline -regexp [split $deck \n] {^Xl1}
} -result {Xl1    x yda lsb learn arm strobe rd polb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn}

test offset-3.3 {the window of each level lies span either side of y} -body {
    set deck [mapgm::offset::search_deck [readCase offset_deck.sp]]
    lsearch -all -inline -regexp [split $deck \n] {^set (lo|hi) = }
} -result {{set lo = 0.48} {set hi = 0.52} {set lo = 0.98} {set hi = 1.02} {set lo = 1.48} {set hi = 1.52}}

test offset-3.4 {a source written twice fails} -body {
    mapgm::offset::search_deck [readCase offset_deck_twice.sp]
} -returnCodes error -result {the offset bench has 2 sources named Vx, not one}

test offset-3.5 {a deck without a control block fails} -body {
    mapgm::offset::search_deck "title\nVx x 0 0.5\n.end"
} -returnCodes error -result {the offset bench has no .control block}

# search output
test offset-4.1 {a search whose windows hold the trips} -body {
    mapgm::offset::searched [readCase offset_search_good.out] 1.8
} -result {0.5 0.8 1.0 -0.6 1.5 0.05}

test offset-4.2 {a window without a trip fails} -body {
    mapgm::offset::searched [readCase offset_search_open.out] 1.8
} -returnCodes error -match glob -result {at y = 1.0 V the window holds no trip*}

test offset-4.3 {missing window ends fail} -body {
    mapgm::offset::searched [readCase offset_search_short.out] 1.8
} -returnCodes error -result {the search prints 1 low and 1 high window ends for 3 levels}

# cross-check
test offset-5.1 {just inside the tolerance on both sides} -body {
    lindex [mapgm::offset::compare {0.5 1.0 1.0 0.0} {0.5 0.501 1.0 0.499} 0.5] 1
} -result 0.499

test offset-5.2 {just past the tolerance above fails} -body {
    mapgm::offset::compare {0.5 1.0 1.0 0.0} {0.5 0.499 1.0 0.0} 0.5
} -returnCodes error -match glob -result "offset cross-check failed:\ny = 0.5 V: ramp 1.000 mV, search 0.499 mV*"

test offset-5.3 {just past the tolerance below fails} -body {
    mapgm::offset::compare {0.5 0.0 1.0 0.0} {0.5 0.0 1.0 0.501} 0.5
} -returnCodes error -match glob -result "offset cross-check failed:\ny = 1.0 V: ramp 0.000 mV, search 0.501 mV*"

test offset-5.4 {the largest difference, greater first} -body {
    format %.2f [lindex [mapgm::offset::compare {0.5 0.3 1.0 0.1} {0.5 0.0 1.0 0.0} 0.5] 1]
} -result 0.30

test offset-5.5 {the largest difference, greater last} -body {
    format %.2f [lindex [mapgm::offset::compare {0.5 0.1 1.0 -0.3} {0.5 0.0 1.0 0.0} 0.5] 1]
} -result 0.30

test offset-5.6 {a ramp read on the wrong edge or sense fails} -body {
    mapgm::offset::compare {0.5 -19.9 1.0 -19.9} {0.5 0.8 1.0 -0.6} 0.5
} -returnCodes error -match glob -result "offset cross-check failed:*"

test offset-5.7 {levels that differ fail} -body {
    mapgm::offset::compare {0.5 0.0 1.0 0.0} {0.5 0.0 1.5 0.0} 0.5
} -returnCodes error -match glob -result {offset cross-check failed: the ramp has levels*}

test offset-5.8 {a value that is no number fails} -body {
    mapgm::offset::compare {0.5 nan} {0.5 0.0} 0.5
} -returnCodes error -match glob -result {*"nan" at y = 0.5 V is not a number}

test offset-5.9 {nothing to compare fails} -body {
    mapgm::offset::compare {} {} 0.5
} -returnCodes error -result {offset cross-check failed: nothing to compare}

cleanupTests
