# ============================================================================
# sizes.test  reader of the SPICE sizing file
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require mapgm 0.1

set cases [file join $here cases]

# well-formed files
test sizes-1.1 {a good file gives a dict in file order} -body {
    mapgm::sizes::read [file join $cases sizes_good.spice]
} -result {pump_w 0.42 pump_l 4 READ_W 2.5 read_l 0.5 read_m 2}

test sizes-1.2 {scale factors become plain numbers} -body {
    mapgm::sizes::read [file join $cases sizes_suffix.spice]
} -result {c_f 5e-15 c_p 3e-12 c_n 2.5e-9 c_u 4.2e-7 c_m 0.01 c_k 2000.0 c_meg 1500000.0 c_upper 3e-12 c_exp 1e-9 c_neg -0.02}

test sizes-1.3 {continuation lines join their .param line} -body {
    mapgm::sizes::read [file join $cases sizes_continuation.spice]
} -result {first_w 1 second_w 2e-6 third_w 0.5 fourth_w 4}

test sizes-1.4 {get returns one size} -body {
    set sizes [mapgm::sizes::read [file join $cases sizes_good.spice]]
    list [mapgm::sizes::get $sizes pump_w] [mapgm::sizes::get $sizes READ_W]
} -result {0.42 2.5}

# numbers
test sizes-2.1 {plain numbers are kept} -body {
    lmap text {0.42 4 -3 .5 1e3 007} {mapgm::sizes::number $text}
} -result {0.42 4 -3 0.5 1000.0 7}

test sizes-2.2 {m is milli and meg is mega} -body {
    list [mapgm::sizes::number 1m] [mapgm::sizes::number 1MEG]
} -result {0.001 1000000.0}

test sizes-2.3 {a unit after the scale factor is refused} -body {
    mapgm::sizes::number 0.8pF
} -returnCodes error -result {0.8pF is not a number}

# refused files
test sizes-3.1 {a garbled line fails and names the file and line} -body {
    mapgm::sizes::read [file join $cases sizes_garbled.spice]
} -returnCodes error -match glob \
    -result {*sizes_garbled.spice:7: not a comment, blank or .param line: xgarbled a b c cell}

test sizes-3.2 {a missing file fails and names it} -body {
    mapgm::sizes::read [file join $cases sizes_absent.spice]
} -returnCodes error -match glob -result {sizing file *sizes_absent.spice does not exist*}

test sizes-3.3 {a value that is not a number fails and names the line} -body {
    mapgm::sizes::read [file join $cases sizes_nonnumber.spice]
} -returnCodes error -match glob \
    -result {*sizes_nonnumber.spice:6: value of bad_w is not a number: {good_w\*2}}

test sizes-3.4 {a value with a unit fails} -body {
    mapgm::sizes::read [file join $cases sizes_unit.spice]
} -returnCodes error -match glob \
    -result {*sizes_unit.spice:5: value of store_c is not a number: 0.8pF}

test sizes-3.5 {a name set twice fails} -body {
    mapgm::sizes::read [file join $cases sizes_duplicate.spice]
} -returnCodes error -match glob \
    -result {*sizes_duplicate.spice:6: PUMP_W already set on line 5}

test sizes-3.6 {a name without a value fails} -body {
    mapgm::sizes::read [file join $cases sizes_novalue.spice]
} -returnCodes error -match glob -result {*sizes_novalue.spice:5: expected name=value at "lonely_w"}

test sizes-3.7 {a continuation line with no .param above fails} -body {
    mapgm::sizes::read [file join $cases sizes_orphan.spice]
} -returnCodes error -match glob -result {*sizes_orphan.spice:5: continuation line*}

test sizes-3.8 {get of an absent name fails by name} -body {
    set sizes [mapgm::sizes::read [file join $cases sizes_good.spice]]
    list [catch {mapgm::sizes::get $sizes store_c} message] $message $::errorCode
} -result {1 {no size named store_c} {MAPGM SIZES NAME store_c}}

cleanupTests
