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

# a path's widths
# A stand-in gives each width's current, so that the crossings are known.
# The master's units are a tenth of a unit of the source's width at any
# gate, against a reference of 1 nA.
proc standIn {body} {
    proc ::mapgm::size::Current {table width count length vgs vds {bulk 0}} [string map [list BODY $body] {
        if {$length == 8} {
            return [expr {$count * 1e-10}]
        }
        return [expr {$count * (BODY)}]
    }]
}

proc restore {} {
    rename ::mapgm::size::Current {}
    source [file join [file dirname $::here] lib mapgm size.tcl]
}

set pathDesign {iref 1e-9 pump_p_l 16 pump_n_l 16 master_l 8 pump_p_w_max 2 pump_n_w_max 1}

test size-8.1 {the width nearer the target is taken, whichever side of the crossing it lies} -setup {
    standIn {$width * 1e-11}
} -body {
    list [mapgm::size::path {} up 0.5 5.03e-12 $pathDesign] \
        [mapgm::size::path {} up 0.5 5.08e-12 $pathDesign]
} -cleanup restore -result {{{width 0.5 length 16 units 10 master 8}} {{width 0.51 length 16 units 10 master 8}}}

test size-8.2 {a current that falls and rises again over the width gives both crossings} -setup {
    standIn {1e-12 * (1.0 + 10.0 * ($width - 1.0) ** 2)}
} -body {
    lmap pump [mapgm::size::path {} up 0.5 2e-12 $pathDesign] {dict get $pump width}
} -cleanup restore -result {0.68 1.32}

test size-8.3 {a target above every width's current or below it is refused by kind} -setup {
    standIn {$width * 1e-11}
} -body {
    list [catch {mapgm::size::path {} down 0.5 1.01e-11 $pathDesign} message] \
        [lrange $::errorCode 0 2] $message \
        [catch {mapgm::size::path {} down 0.5 4.1e-12 $pathDesign}] [lrange $::errorCode 0 2]
} -cleanup restore -result {1 {MAPGM SIZE WIDE} {no down source from 0.42 to 1 um carries 1.01e-11 A at\
    0.500 V of gate: 4.2e-12 to 1e-11 A} 1 {MAPGM SIZE NARROW}}

test size-8.4 {the stack's widest and the minimum themselves are candidates} -setup {
    standIn {$width * 1e-11}
} -body {
    list [dict get [lindex [mapgm::size::path {} down 0.5 1e-11 $pathDesign] 0] width] \
        [dict get [lindex [mapgm::size::path {} down 0.5 4.2e-12 $pathDesign] 0] width]
} -cleanup restore -result {1 0.42}

test size-8.5 {a master of ten units takes the gate of one unit at a tenth of the current} -body {
    set table [mapgm::lut::table pfet_01v8 tt]
    set units [mapgm::size::master $table 4 10 1 100e-9]
    set unit  [mapgm::size::master $table 4 1 1 10e-9]
    set whole [mapgm::size::master $table 40 1 1 100e-9]
    list [expr {abs($units - $unit) < 1e-9}] [expr {$whole - $units > 0.01}] \
        [expr {abs([mapgm::size::Current $table 4 10 1 $units $units] / 100e-9 - 1.0) < 1e-6}]
} -result {1 1 1}


# headroom of the masters at ff_hot
# 4 UT at 85 degC is 123.45 mV.
test size-9.1 {a master's gate just over 4 UT at 85 degC is kept, just under is not} -body {
    list [mapgm::size::headroom 0.1236 85] [mapgm::size::headroom 0.1233 85] \
        [mapgm::size::headroom 0.1236 100]
} -result {1 0 0}

# choice of the pump pair
# Stand-in pairs: the expected worst asymmetry is given with each
# candidate, so the margin and the area decide alone.
proc pair {width units worst} {
    dict create width $width length 16 units $units master 8 worst $worst
}
proc planted {pumps} {
    expr {max([dict get $pumps down worst], [dict get $pumps up worst])}
}

test size-9.2 {a pair just within the allowed asymmetry is taken, just past it is not} -body {
    set candidates [dict create down [list [pair 0.5 100 23.9]] up [list [pair 0.6 100 1.0]]]
    list [dict get [mapgm::size::choose $candidates 24.0 planted] expected] \
        [mapgm::size::choose [dict create down [list [pair 0.5 100 24.1]] up [list [pair 0.6 100 1.0]]] \
            24.0 planted]
} -result {23.9 {}}

test size-9.3 {the least master area is taken whichever candidate comes first} -body {
    set small [pair 0.5 100 10.0]
    set large [pair 0.5 120 10.0]
    set up [list [pair 0.6 100 1.0]]
    list [dict get [mapgm::size::choose [dict create down [list $small $large] up $up] 24.0 planted] area] \
        [dict get [mapgm::size::choose [dict create down [list $large $small] up $up] 24.0 planted] area]
} -result {880.0 880.0}

test size-9.4 {a smaller pair past the margin loses to a larger one within it, in both orders} -body {
    set small [pair 0.5 100 30.0]
    set large [pair 0.5 120 10.0]
    set up [list [pair 0.6 100 1.0]]
    list [dict get [mapgm::size::choose [dict create down [list $small $large] up $up] 24.0 planted] pumps down units] \
        [dict get [mapgm::size::choose [dict create down [list $large $small] up $up] 24.0 planted] pumps down units]
} -result {120 120}

test size-9.5 {a candidate without its master length fails} -body {
    mapgm::size::choose [dict create down [list {width 0.5 length 16 units 100 worst 1}] \
        up [list [pair 0.6 100 1.0]]] 24.0 planted
} -returnCodes error -match glob -result {key "master" not known in dictionary}

# centring of the up master
# A stand-in step bench: the up step falls as the up master gains units at
# the same reference, and the down step is fixed, so the units that centre
# both are known.
proc centreBench {upTimesUnits down} {
    list apply {{upTimesUnits down sizes comparator corner folder} {
        set up [expr {$upTimesUnits / double([dict get $sizes master_p_m])}]
        set figures {}
        foreach level {0.6 1.0 1.4} {
            lappend figures up_mv $up down_mv $down
        }
        return [list $figures 9.2e-13]
    }} $upTimesUnits $down
}
proc centred {upTimesUnits} {
    set result [mapgm::size::Centre {master_p_m 100} {} {} {} {0.6 1.0 1.4} [centreBench $upTimesUnits 4.0]]
    list [lindex $result 3] [dict get [lindex $result 0] master_p_m]
}

test size-10.1 {up within 1 % of down is kept in the first round, from above and below} -body {
    list [centred 403.99] [centred 396.01]
} -result {{1 100} {1 100}}

test size-10.2 {up just past 1 % above or below is centred again} -body {
    list [centred 404.1] [centred 395.9]
} -result {{2 101} {2 99}}

test size-10.3 {the new count of units scales by up over down} -body {
    centred 500.0
} -result {2 125}

set centreSizes {master_p_m 100}

test size-10.4 {a bench that never centres fails after four rounds} -body {
    set bench [list apply {{sizes comparator corner folder} {
        list [concat {*}[lrepeat 3 {up_mv 6.0 down_mv 4.0}]] 9.2e-13
    }}]
    mapgm::size::Centre $centreSizes {} {} {} {0.6 1.0 1.4} $bench
} -returnCodes error -errorCode {MAPGM SIZE CENTRE} -result {up and down steps at 1.0 V still differ after four rounds: 6.0 and 4.0 mV}

test size-10.5 {a bench that centres in the fourth round is accepted} -body {
    set ::centreRound 0
    set bench [list apply {{sizes comparator corner folder} {
        set up [expr {[incr ::centreRound] < 4 ? 6.0 : 4.0}]
        list [concat {*}[lrepeat 3 [list up_mv $up down_mv 4.0]]] 9.2e-13
    }}]
    lindex [mapgm::size::Centre $centreSizes {} {} {} {0.6 1.0 1.4} $bench] 3
} -result 4

test size-10.6 {a bench that prints a level short fails} -body {
    set bench [list apply {{sizes comparator corner folder} {
        list {up_mv 4.0 down_mv 4.0 up_mv 4.0 down_mv 4.0} 9.2e-13
    }}]
    mapgm::size::Centre $centreSizes {} {} {} {0.6 1.0 1.4} $bench
} -returnCodes error -errorCode {MAPGM PREDICT OUTPUT} -match glob -result {*2 up and 2 down steps for 3 levels}

test size-10.7 {a bench whose step is no step fails} -body {
    set bench [list apply {{sizes comparator corner folder} {
        list [concat {*}[lrepeat 3 {up_mv 4.0 down_mv 0.0}]] 9.2e-13
    }}]
    mapgm::size::Centre $centreSizes {} {} {} {0.6 1.0 1.4} $bench
} -returnCodes error -errorCode {MAPGM SIZE CENTRE} -match glob -result {*not two steps}

# balance of the drains on y
# A stand-in leak: the middle moves down with the n drain and up with the
# p drain from a given start, and the polarity's part is 0.1 pA.
proc leakModel {start downSlope upSlope} {
    list apply {{start downSlope upSlope sizes corner folder pairs} {
        set found {}
        foreach pair $pairs {
            lassign $pair down up
            set middle [expr {$start - $downSlope * ($down - 0.29) + $upSlope * ($up - 0.29)}]
            dict set found $pair [dict create current [expr {abs($middle) + 1e-13}] case polb1_500mv \
                currents [dict create polb0_500mv [expr {$middle - 1e-13}] polb1_500mv [expr {$middle + 1e-13}]]]
        }
        return $found
    }} $start $downSlope $upSlope
}
set balanceSizes {end 0.29}

test size-11.1 {a leak down lengthens the up drain, a leak up the down drain} -body {
    list [lrange [mapgm::size::Balance $balanceSizes {} {} 2 [leakModel -4e-14 1e-13 1e-13]] 0 1] \
        [lrange [mapgm::size::Balance $balanceSizes {} {} 2 [leakModel 4e-14 1e-13 1e-13]] 0 1]
} -result {{0.29 0.690} {0.690 0.29}}

test size-11.2 {a drain just within the longest is taken, just past it is refused} -body {
    list [lrange [mapgm::size::Balance $balanceSizes {} {} 0.69 [leakModel -4e-14 1e-13 1e-13]] 0 1] \
        [catch {mapgm::size::Balance $balanceSizes {} {} 0.685 [leakModel -4e-14 1e-13 1e-13]} message] $message
} -result {{0.29 0.690} 1 {the hold leak needs a drain of 0.690 um on y, longer than 0.685 um}}

test size-11.3 {a drain that would come out under the least is held at the least} -body {
    # The up drain here leaks y down, so lengthening it moves the middle
    # away from zero and the crossing lies under the least length.
    lrange [mapgm::size::Balance $balanceSizes {} {} 2 [leakModel -4e-14 1e-13 -1e-13]] 0 1
} -result {0.29 0.29}

test size-11.4 {a leak that does not move with the drain is refused} -body {
    mapgm::size::Balance $balanceSizes {} {} 2 [leakModel -4e-14 1e-13 0.0]
} -returnCodes error -errorCode {MAPGM SIZE LEAK} -result {the hold leak does not move with the drain length of the sources on y}

test size-11.5 {the middle and half span of a leak, its cases in either order} -body {
    lmap leak {{currents {a -3e-13 b 1e-13}} {currents {b 1e-13 a -3e-13}}} {
        lmap value [mapgm::size::Middle $leak] {format %.3g $value}
    }
} -result {{-1e-13 2e-13} {-1e-13 2e-13}}

cleanupTests
