# ============================================================================
# size.test  sizing solver: inputs, grid, mirror and asymmetry
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require mapgm 0.1

set cases [file join $here cases]

# specification rows
test size-1.1 {rows and bounds of a limits file} -body {
    set rows [mapgm::size::rows [file join $cases size_limits.toml]]
    list [dict keys $rows] [mapgm::size::bound $rows step_up min] \
        [mapgm::size::bound $rows step_asymmetry samples]
} -result {{step_up step_asymmetry} 1 40}

test size-1.2 {a missing row is refused by name} -body {
    mapgm::size::bound [mapgm::size::rows [file join $cases size_limits.toml]] offset max
} -returnCodes error -result {the specification has no row offset}

test size-1.3 {a missing bound is refused by name} -body {
    mapgm::size::bound [mapgm::size::rows [file join $cases size_limits.toml]] step_asymmetry min
} -returnCodes error -result {specification row step_asymmetry has no min}

test size-1.4 {a row line that is no assignment fails by line} -body {
    mapgm::size::rows [file join $cases size_garbled.toml]
} -returnCodes error -match glob -result {*line 6: cannot read "max 10"}

test size-1.5 {the locked specification has every row the solver reads} -body {
    set rows [mapgm::size::rows [file join [file dirname $here] signoff lvq_column.limits.toml]]
    lmap {name key} {step_up min step_up max step_down min step_down max
            step_asymmetry max step_asymmetry samples offset max} {
        mapgm::size::bound $rows $name $key
    }
} -result {1 10 1 10 30 40 3}

# design inputs
test size-2.1 {an input that is no number is refused by name} -body {
    mapgm::size::Input [mapgm::size::design [file join $cases size_design_garbled.tcl]] step_aim
} -returnCodes error -result {design input step_aim is "four", not a number or a list of numbers}

test size-2.2 {a missing input is refused by name} -body {
    mapgm::size::Input [mapgm::size::design [file join $cases size_design_garbled.tcl]] pulse
} -returnCodes error -result {the design inputs have no pulse}

test size-2.3 {a file that is no dict fails} -body {
    mapgm::size::design [file join $cases size_design_broken.tcl]
} -returnCodes error -match glob -result {*are not a Tcl dict}

test size-2.4 {a missing file fails} -body {
    mapgm::size::design [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {*does not exist*}

# grid and minimum
test size-3.1 {sizes round to the 0.005 um grid} -body {
    list [mapgm::size::round 0.6024] [mapgm::size::round 0.6026] [mapgm::size::round 16]
} -result {0.600 0.605 16.000}

test size-3.1a {transistor widths take the 0.01 um step} -body {
    list [mapgm::size::width 0.8349] [mapgm::size::width 0.8351] [mapgm::size::width 1.276]
} -result {0.830 0.840 1.280}

test size-3.2 {a size under the minimum is refused, never raised} -body {
    mapgm::size::minimum nfet_01v8 pump_n_w 0.415 16
} -returnCodes error -result {pump_n_w of nfet_01v8 has W 0.415 um, under the device's minimum of 0.42 um}

test size-3.3 {the minimum itself is accepted} -body {
    mapgm::size::minimum pfet_01v8_lvt cmp_pair 0.42 0.35
} -result {}

test size-3.4 {a length under the lvt minimum is refused} -body {
    mapgm::size::minimum pfet_01v8_lvt cmp_pair 1 0.345
} -returnCodes error -match glob -result {*L 0.345 um, under the device's minimum of 0.35 um}

# expected worst of samples
test size-4.1 {worst of 40 normal samples is 2.43 sigma} -body {
    format %.3f [mapgm::size::worst {0} 1.0 40]
} -result 2.429

test size-4.2 {systematic levels in either order give one worst} -body {
    list [format %.3f [mapgm::size::worst {3.0 -1.0 -5.0} 2.0 40]] \
        [format %.3f [mapgm::size::worst {-5.0 -1.0 3.0} 2.0 40]]
} -result {9.367 9.367}

test size-4.3 {a sigma of zero is refused} -body {
    mapgm::size::worst {1.0} 0 40
} -returnCodes error -match glob -result {*positive sigma*}

test size-4.4 {the normal distribution at one sigma} -body {
    list [format %.6f [mapgm::size::Normal 1.0]] [format %.6f [mapgm::size::Normal -1.0]]
} -result {0.841345 0.158655}

# values over the level
test size-5.1 {a value between levels is linear, and held past the ends} -body {
    set values {0.5 1.0 1.0 2.0 1.5 4.0}
    lmap y {0.4 0.5 0.75 1.25 1.6} {mapgm::size::Level $values $y}
} -result {1.0 1.0 1.5 3.0 4.0}

test size-5.2 {levels given in either order read alike} -body {
    list [mapgm::size::Level {1.5 4.0 0.5 1.0 1.0 2.0} 1.25] \
        [mapgm::size::Level {0.5 1.0 1.0 2.0 1.5 4.0} 1.25]
} -result {3.0 3.0}

# sizing file
test size-6.1 {decimals lose their trailing zeros, other values stay} -body {
    lmap value {16.000 0.850 52.620 8 100e-9 1e-9} {mapgm::size::Trim $value}
} -result {16 0.85 52.62 8 100e-9 1e-9}

test size-6.2 {a size missing from its group fails by name} -body {
    mapgm::size::Sizes [file join [temporaryDirectory] sizes.spice] {cap_w 20} {store {cap_w cap_l}}
} -returnCodes error -result {the sizes have no cap_l for the sizing file}

test size-6.3 {a size in no group fails by name} -body {
    mapgm::size::Sizes [file join [temporaryDirectory] sizes.spice] {cap_w 20 cap_l 20 stray 1} {store {cap_w cap_l}}
} -returnCodes error -result {size stray belongs to no group of the sizing file}

test size-6.4 {the written file reads back with the sizing reader} -body {
    set path [mapgm::size::Sizes [file join [temporaryDirectory] sizes.spice] \
        {cap_w 20.700 cap_l 20.7} {store {cap_w cap_l}} {{written by a test}}]
    mapgm::sizes::read $path
} -cleanup {
    file delete [file join [temporaryDirectory] sizes.spice]
} -result {cap_w 20.7 cap_l 20.7}

# the solver's steps
test size-7.1 {a blocked leak into y adds to the up step and takes from the down step} -body {
    # A stand-in source gives 4 pA whatever its bias.
    proc ::mapgm::size::source {args} {return 4e-12}
    set leaks {up {0.5 1e-12 1.5 1e-12} down {0.5 1e-12 1.5 1e-12}}
    set steps [mapgm::size::steps {up {} down {}} {up {} down {}} {vdd 1.8} 1e-12 {1.0} \
        {iref 1e-9 pulse 1e-3 master_l 8} $leaks]
    list [format %.3f [dict get $steps 1.0 up]] [format %.3f [dict get $steps 1.0 down]]
} -cleanup {
    rename ::mapgm::size::source {}
    source [file join [file dirname $here] lib mapgm size.tcl]
} -result {5.000 3.000}

cleanupTests
