# ============================================================================
# comparator.test  comparator front end, offset budget and headroom
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1
if {[info commands mapgm::comparator::size] eq ""} {
    source [file join $root lib mapgm comparator.tcl]
}

set cases  [file join $here cases]
set limits [file join $root signoff lvq_column.limits.toml]
set mapgm::comparator::runs [file join $root build tests comparator]

proc readCase {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc refusal {script} {
    set failed [catch {uplevel 1 $script} message]
    list $failed [lrange $::errorCode 0 3] $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# design inputs as the solver reads them
proc design {} {
    set lines [mapgm::lines [file join $::root spice lvq_design.tcl] "design inputs" {TEST DESIGN}]
    return [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
}

# fits in the shape of build/pelgrom, one per device kind
set nfetFit {a_vt {value 4.85 areas {0.21 1 4 16} single {6.62 4.78 3.97 3.43}
    bartlett 100.5 critical 7.78}}
set lvtFit  {a_vt {value 9.81 areas {0.21 1 4 16} single {9.30 9.68 10.21 10.02}
    bartlett 2.0 critical 7.78}}

# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

test comparator-1.1 {a follower's VT counts 1:1} -body {
    mapgm::comparator::refer follower 0.8877
} -result 0.8877

test comparator-1.2 {a sink counts through gm/ID of sink over follower} -body {
    # 0.6063 x 25.9 / 29.3 = 0.53594; swapped it would be 0.68588
    format %.5f [mapgm::comparator::refer sink 0.6063 25.9 29.3]
} -result 0.53594

test comparator-1.3 {the pair counts sqrt(2) sigma over the follower gain} -body {
    # 1.41421 x 1.0747 / 0.833 = 1.82456
    format %.5f [mapgm::comparator::refer pair 1.0747 0.833]
} -result 1.82456

test comparator-1.4 {the load counts through gm/ID of load over pair} -body {
    # 1.41421 x 0.4428 x 34.1 / 28.3 / 0.795 = 0.94913
    format %.5f [mapgm::comparator::refer load 0.4428 34.1 28.3 0.795]
} -result 0.94913

test comparator-1.5 {a select switch counts by its fraction of VT} -body {
    # 12.09 x 0.216 / 0.857 = 3.04719
    format %.5f [mapgm::comparator::refer switch 12.09 0.216 0.857]
} -result 3.04719

test comparator-1.6 {a gain of zero is refused} -body {
    refusal {mapgm::comparator::refer pair 1.0 0}
} -match glob -result {1 {MAPGM COMPARATOR TERM pair} {a pair term needs positive figures, not "0"}}

test comparator-1.7 {a term with a figure missing is refused} -body {
    refusal {mapgm::comparator::refer load 1.0 30 25}
} -match glob -result {1 {MAPGM COMPARATOR TERM load} {a load term takes 3 figures after sigma, not 2}}

test comparator-1.8 {an unknown term kind is refused} -body {
    refusal {mapgm::comparator::refer tail 1.0}
} -match glob -result {1 {MAPGM COMPARATOR TERM tail} *}

# ----------------------------------------------------------------------------
# Budget and dominant term
# ----------------------------------------------------------------------------

test comparator-2.1 {the budget is the root sum of squares} -body {
    mapgm::comparator::budget {readout 0.3 pair 0.4 load 1.2}
} -result 1.3

test comparator-2.2 {a garbled term fails the budget} -body {
    refusal {mapgm::comparator::budget {readout 0.3 pair 0.4x}}
} -match glob -result {1 {MAPGM COMPARATOR TERM pair} *not a number of mV*}

test comparator-2.3 {the largest term is dominant, first order} -body {
    list [mapgm::comparator::dominant {pair 1.9 load 1.2 readout 0.9}] \
        [mapgm::comparator::dominant {pair 1.2 load 1.9 readout 0.9}]
} -result {pair load}

test comparator-2.4 {the largest term is dominant, reversed order} -body {
    list [mapgm::comparator::dominant {readout 0.9 load 1.2 pair 1.9}] \
        [mapgm::comparator::dominant {readout 0.9 load 1.9 pair 1.2}]
} -result {pair load}

test comparator-2.6 {terms 0.001 mV apart give the larger in either order} -body {
    list [mapgm::comparator::dominant {pair 1.200 load 1.201}] \
        [mapgm::comparator::dominant {load 1.201 pair 1.200}] \
        [mapgm::comparator::dominant {pair 1.201 load 1.200}] \
        [mapgm::comparator::dominant {load 1.200 pair 1.201}]
} -result {load load pair pair}

test comparator-2.5 {no terms give no dominant term} -body {
    refusal {mapgm::comparator::dominant {}}
} -match glob -result {1 {MAPGM COMPARATOR TERM none} *}

# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

test comparator-3.1 {in weak inversion four thermal voltages are needed} -body {
    # 4 x 8.617333e-5 x 300.15 = 0.103460 V
    format %.6f [mapgm::comparator::required 27.0 27.0 27 4]
} -result 0.103460

test comparator-3.2 {above weak inversion the overdrive is added} -body {
    # 2/10 - 2/25 + 0.103460 = 0.223460 V
    format %.6f [mapgm::comparator::required 10.0 25.0 27 4]
} -result 0.223460

test comparator-3.3 {cold needs fewer millivolts than hot} -body {
    # 4 x 8.617333e-5 x 233.15 = 0.080365 V, at 358.15 K 0.123452 V
    list [format %.6f [mapgm::comparator::required 30 30 -40 4]] \
        [format %.6f [mapgm::comparator::required 30 30 85 4]]
} -result {0.080365 0.123452}

test comparator-3.4 {just past its margin a headroom fails} -body {
    set need [mapgm::comparator::required 27.0 27.0 27 4]
    list [dict get [mapgm::comparator::margin [expr {$need - 0.0001}] $need] pass] \
        [dict get [mapgm::comparator::margin [expr {$need + 0.0001}] $need] pass] \
        [format %.4f [dict get [mapgm::comparator::margin 0.0835 $need] margin]]
} -result {0 1 -0.0200}

test comparator-3.5 {a headroom of no number fails} -body {
    refusal {mapgm::comparator::margin nan 0.1}
} -match glob -result {1 {MAPGM COMPARATOR TERM headroom} *}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

test comparator-4.1 {sizes round to the 0.005 um grid} -body {
    list [mapgm::comparator::round 49.1234] [mapgm::comparator::up 49.1201] \
        [mapgm::comparator::up 49.125]
} -result {49.125 49.125 49.125}

test comparator-4.2 {a pair L under the lvt minimum is refused} -body {
    list [catch {mapgm::comparator::check pfet_01v8_lvt pair 20 0.35}] \
        [refusal {mapgm::comparator::check pfet_01v8_lvt pair 20 0.345}]
} -result {0 {1 {MAPGM COMPARATOR MINIMUM pair} {pair of pfet_01v8_lvt has L 0.345 um, under the device's minimum of 0.35 um}}}

test comparator-4.3 {an nfet W under its minimum is refused} -body {
    refusal {mapgm::comparator::check nfet_01v8 load 0.415 1}
} -match glob -result {1 {MAPGM COMPARATOR MINIMUM load} *W 0.415 um*0.42 um*}

test comparator-4.4 {a design with the pair under its minimum is refused before any run} -body {
    set inputs [dict replace [design] cmp_pair_l 0.3]
    refusal {mapgm::comparator::size $inputs $limits}
} -match glob -result {1 {MAPGM COMPARATOR MINIMUM pair} *L 0.300 um*}

test comparator-4.5 {a missing design input is refused by name} -body {
    refusal {mapgm::comparator::size [dict remove [design] cmp_delay_aim] $limits}
} -result {1 {MAPGM COMPARATOR INPUT cmp_delay_aim} {the design inputs have no cmp_delay_aim}}

test comparator-4.6 {a garbled design input is refused by name} -body {
    refusal {mapgm::comparator::size [dict replace [design] rep_ratio 2.5] $limits}
} -result {1 {MAPGM COMPARATOR INPUT rep_ratio} {design input rep_ratio is "2.5", not a whole number}}

test comparator-4.7 {a tail unit 10 nm wider than the PB diode is refused, an equal one passes} -body {
    set inputs [design]
    list [catch {mapgm::comparator::Units $inputs [mapgm::comparator::Sizes $inputs 50 40]}] \
        [refusal {mapgm::comparator::Sizes [dict replace $inputs cmp_tail_w 4.01] 50 40}]
} -result {0 {1 {MAPGM COMPARATOR UNIT {comparator tail}} {the comparator tail's unit is 4.01 / 1 um\
    and its reference (ptat_pb_w, cmp_tail_l) 4 / 1 um: a mirror is drawn from units of one size}}}

test comparator-4.8 {a load unit of another length than the gain stage's nfet is refused} -body {
    lrange [refusal {mapgm::comparator::Sizes [dict replace [design] cmp_load_l 1.5] 50 40}] 0 1
} -result {1 {MAPGM COMPARATOR UNIT {comparator load}}}

test comparator-4.9 {a gain load unit of another width than the PB diode is refused} -body {
    set inputs [design]
    dict set inputs fixed gain_p_w 3.99
    lrange [refusal {mapgm::comparator::Sizes $inputs 50 40}] 0 1
} -result {1 {MAPGM COMPARATOR UNIT {gain stage load}}}

test comparator-4.10 {a design without the PB diode's width is refused by name} -body {
    set inputs [design]
    dict unset inputs fixed ptat_pb_w
    refusal {mapgm::comparator::Sizes $inputs 50 40}
} -result {1 {MAPGM COMPARATOR INPUT ptat_pb_w} {the design inputs have no fixed size ptat_pb_w}}

test comparator-4.11 {a missing fixed size of the cell is refused} -body {
    set inputs [design]
    dict unset inputs fixed rd_m
    refusal {mapgm::comparator::size $inputs $limits}
} -result {1 {MAPGM COMPARATOR INPUT rd_m} {the design inputs have no fixed size rd_m}}

test comparator-4.12 {an unknown well tie is refused} -body {
    refusal {mapgm::comparator::size [dict replace [design] cmp_well bulk] $limits}
} -match glob -result {1 {MAPGM COMPARATOR INPUT cmp_well} *not vdd or source*}

test comparator-4.13 {a tail that is no whole multiple of both load sides is refused} -body {
    # 2 x 20 load units: 40 per step of the tail
    list [refusal {mapgm::comparator::Sizes [design] 50 60}] \
        [lrange [refusal {mapgm::comparator::Sizes [design] 50 20}] 0 1]
} -result {{1 {MAPGM COMPARATOR INPUT cmp_tail_m} {the tail of 60 units is no multiple of the\
    40 load units of both sides}} {1 {MAPGM COMPARATOR INPUT cmp_tail_m}}}

test comparator-4.14 {a tail of 40 units takes one gain load unit, one of 80 takes two} -body {
    lmap units {40 80} {
        set sizes [mapgm::comparator::Sizes [design] 50 $units]
        list [dict get $sizes cmp_tail_m] [dict get $sizes gain_p_m]
    }
} -result {{40 1} {80 2}}

test comparator-4.15 {the gain stage and inverter take the design's fixed sizes} -body {
    set sizes [mapgm::comparator::Sizes [design] 50 40]
    lmap name {gain_n_w gain_n_l gain_p_w gain_p_l logic_n_w logic_p_w logic_l} {
        dict get $sizes $name
    }
} -result {3 1 4 1 0.42 0.84 0.15}

# ----------------------------------------------------------------------------
# Mismatch coefficients
# ----------------------------------------------------------------------------

test comparator-5.1 {an nfet finger takes the coefficient of the nearest fit area} -body {
    list [mapgm::comparator::coefficient $nfetFit 5 1] \
        [mapgm::comparator::coefficient $nfetFit 0.5 0.5] \
        [mapgm::comparator::coefficient $nfetFit 60 1]
} -result {{value 3.97 basis {area 4 um2}} {value 6.62 basis {area 0.21 um2}} {value 3.43 basis {area 16 um2}}}

test comparator-5.2 {a pfet_01v8_lvt that follows Pelgrom takes the pooled value} -body {
    mapgm::comparator::coefficient $lvtFit 49.11 1.5
} -result {value 9.81 basis pooled}

test comparator-5.3 {a finger under the smallest fit area is refused} -body {
    refusal {mapgm::comparator::coefficient $nfetFit 0.42 0.42}
} -match glob -result {1 {MAPGM COMPARATOR PELGROM area} *0.1764 um2*0.21 um2*}

test comparator-5.4 {four independent fingers halve the VT spread of one} -body {
    # 3.97 / sqrt(5 x 1 x 4) = 0.88772, one draw for all four 1.77544
    list [format %.5f [mapgm::comparator::Sigma $nfetFit 5 1 4]] \
        [format %.5f [mapgm::comparator::Sigma $nfetFit 5 1 1]]
} -result {0.88772 1.77544}

test comparator-5.5 {a sink term equals gm/ID of sink over follower times its VT spread} -body {
    # two units of 4/4 um: 3.43 / sqrt(32) = 0.60634 mV, times 25.9 / 29.3 = 0.53598
    set sigma [mapgm::comparator::Sigma $nfetFit 4 4 2]
    format %.5f [mapgm::comparator::refer sink $sigma 25.9 29.3]
} -result 0.53598

test comparator-5.6 {a fit file without areas is refused} -body {
    refusal {mapgm::comparator::coefficient {a_vt {value 4.85}} 1 1}
} -match glob -result {1 {MAPGM COMPARATOR PELGROM areas} *}

test comparator-5.7 {a garbled per-area coefficient is refused} -body {
    set garbled [dict replace [dict get $nfetFit a_vt] single {6.62 4.78 3.97x 3.43}]
    refusal {mapgm::comparator::coefficient [dict create a_vt $garbled] 5 1}
} -result {1 {MAPGM COMPARATOR PELGROM value} {the Pelgrom fit holds "3.97x", not a positive number}}

test comparator-5.8 {a missing fit file is refused by device} -body {
    set saved $mapgm::comparator::fits
    set mapgm::comparator::fits [file join $cases nopelgrom]
    lrange [refusal {mapgm::comparator::Fit nfet_01v8}] 0 1
} -cleanup {
    set mapgm::comparator::fits $saved
} -result {1 {MAPGM COMPARATOR PELGROM nfet_01v8}}

# ----------------------------------------------------------------------------
# Pair width against the budget
# ----------------------------------------------------------------------------

# one point with the other terms and the follower gain
proc point {terms gain} {
    dict create terms $terms gain $gain
}

test comparator-6.1 {the pair width fills what the other terms leave} -body {
    # rest 0.887^2 + 1.0^2 = 1.786769, room 6.76 - 1.786769 = 4.973231
    # pair 1.41421 x 9.81 / 0.8 = 17.34187, area 300.74 / 4.97323 = 60.472
    # W = 60.472 / 1.5 = 40.315, up to 40.315
    set points [dict create tt [dict create 1.0 [point {readout 0.887 pair 9 load 1.0} 0.8]]]
    mapgm::comparator::solve $points 2.6 9.81 1.5 200
} -result {40.315 {}}

test comparator-6.2 {the binding point sets the width in either order} -body {
    set easy [point {readout 0.887 load 0.5} 0.85]
    set hard [point {readout 0.887 load 1.0} 0.8]
    list [mapgm::comparator::solve [dict create tt [dict create 0.5 $hard 1.5 $easy]] 2.6 9.81 1.5 200] \
        [mapgm::comparator::solve [dict create tt [dict create 0.5 $easy 1.5 $hard]] 2.6 9.81 1.5 200]
} -result {{40.315 {}} {40.315 {}}}

test comparator-6.3 {other terms over the budget leave no width} -body {
    set points [dict create ss_cold [dict create 1.5 [point {readout 0.887 select 3.4} 0.857]]]
    lassign [mapgm::comparator::solve $points 2.6 9.81 1.5 200] width short
    list $width [lrange [lindex $short 0] 0 1] [format %.3f [lindex $short 0 2]]
} -result {200 {ss_cold 1.5} 3.514}

test comparator-6.4 {a width past the widest allowed is held at it} -body {
    set points [dict create tt [dict create 1.0 [point {readout 0.887 load 1.0} 0.8]]]
    mapgm::comparator::solve $points 2.6 9.81 1.5 30
} -result {30 {}}

test comparator-6.5 {other terms at the budget leave no width, 1 uV under they leave one} -body {
    set at    [dict create tt [dict create 1.0 [point {load 2.6} 0.8]]]
    set under [dict create tt [dict create 1.0 [point {load 2.599} 0.8]]]
    lassign [mapgm::comparator::solve $at 2.6 9.81 1.5 200] width short
    list $width [lrange [lindex $short 0] 0 1] [format %.3f [lindex $short 0 2]] \
        [mapgm::comparator::solve $under 2.6 9.81 1.5 200]
} -result {200 {tt 1.0} 2.600 {200 {}}}

test comparator-6.6 {a point over the budget is named whether it comes first or last} -body {
    set over [point {readout 2.0 load 1.7} 0.8]
    set fine [point {readout 0.887 load 1.0} 0.8]
    lmap points [list [dict create tt [dict create 0.5 $over 1.5 $fine]] \
            [dict create tt [dict create 0.5 $fine 1.5 $over]]] {
        lassign [mapgm::comparator::solve $points 2.6 9.81 1.5 200] width short
        list $width [lmap entry $short {lrange $entry 0 1}]
    }
} -result {{200 {{tt 0.5}}} {200 {{tt 1.5}}}}

test comparator-6.7 {a garbled term fails the width} -body {
    set points [dict create tt [dict create 1.0 [point {readout 0.887x load 1.0} 0.8]]]
    mapgm::comparator::solve $points 2.6 9.81 1.5 200
} -returnCodes error -match glob -result {*non-numeric*}

test comparator-6.8 {a point without its follower gain fails the width} -body {
    set points [dict create tt [dict create 1.0 [dict create terms {readout 0.887 load 1.0}]]]
    mapgm::comparator::solve $points 2.6 9.81 1.5 200
} -returnCodes error -match glob -result {*gain*}

# ----------------------------------------------------------------------------
# Printed results
# ----------------------------------------------------------------------------

test comparator-7.1 {offsets of a run give sigma and mean} -body {
    # 1.5 -0.5 2.5 -1.5: mean 0.5, squares 10, sigma sqrt(10/3)
    set result [mapgm::comparator::offset_parse [readCase comparator_mc_good.out] 4]
    list [format %.6f [dict get $result sigma_mv]] [format %.6f [dict get $result mean_mv]] \
        [dict get $result count]
} -result {1.825742 0.500000 4}

test comparator-7.2 {a garbled offset fails the run} -body {
    refusal {mapgm::comparator::offset_parse [readCase comparator_mc_garbled.out] 4}
} -match glob -result {1 {MAPGM COMPARATOR MONTECARLO garbled} *offset_mv has no number*}

test comparator-7.3 {a run with a sample missing fails} -body {
    refusal {mapgm::comparator::offset_parse [readCase comparator_mc_short.out] 4}
} -result {1 {MAPGM COMPARATOR MONTECARLO count} {the output holds 3 offsets, expected 4}}

test comparator-7.4 {an operating point is read by level} -body {
    set point [lindex [mapgm::comparator::Points [readCase comparator_op_good.out] 1] 0]
    list [dict get $point cs] [dict get $point pair_gm] [dict size $point]
} -result {0.807432 1.30512e-06 32}

test comparator-7.5 {a garbled operating point fails} -body {
    refusal {mapgm::comparator::Points [readCase comparator_op_garbled.out] 1}
} -match glob -result {1 {MAPGM COMPARATOR RUN output} *level1_cs has no number*}

test comparator-7.6 {an operating point without a quantity fails} -body {
    refusal {mapgm::comparator::Points [readCase comparator_op_missing.out] 1}
} -result {1 {MAPGM COMPARATOR RUN level1_pair_gm} {the operating point prints level1_pair_gm 0 times, not once}}

test comparator-7.7 {a look-up outside a table is refused under the comparator's code} -body {
    set table [mapgm::lut::load [file join $cases lut_nfet_tt.tcl]]
    list [refusal {mapgm::comparator::Gate $table 1 1 1 1.0 0.45}] \
        [lrange [refusal {mapgm::comparator::Gmid $table 1 1 40 1e-9}] 0 1] \
        [lrange [refusal {mapgm::comparator::Gmid $table 12 5 1 1e-9}] 0 1]
} -match glob -result {{1 {MAPGM COMPARATOR LUT DENSITY} {nfet_01v8 at tt: 1 A/um at W 1 um, L 1 um lies outside*}}\
    {1 {MAPGM COMPARATOR LUT RANGE}} {1 {MAPGM COMPARATOR LUT RANGE}}}

test comparator-7.7a {a mirror's gate is read at its unit's width, so ten 4 um units differ from one 40 um device} -body {
    set table [mapgm::lut::table pfet_01v8 tt]
    set units [mapgm::comparator::Gate $table 4 10 1 100e-9 0.45]
    set whole [mapgm::comparator::Gate $table 40 1 1 100e-9 0.45]
    set diode [mapgm::comparator::Gate $table 4 1 1 10e-9 0.45]
    list [expr {abs($units - $diode) < 1e-6}] [expr {$whole - $units > 0.01}]
} -result {1 1}

test comparator-7.8 {offsets that are all equal fail as undrawn} -body {
    refusal {mapgm::comparator::offset_parse "offset_mv = 0.25\noffset_mv = 0.25\noffset_mv = 0.25" 3}
} -result {1 {MAPGM COMPARATOR MONTECARLO spread} {all 3 offsets are equal, so no mismatch was drawn}}

# ----------------------------------------------------------------------------
# Offset deck
# ----------------------------------------------------------------------------

set stage {cmp_pair_w 49.11 cmp_pair_l 1.5 cmp_load_w 12 cmp_load_l 1 cmp_load_m 5
    cmp_tail 100e-9 cmp_mid_input 0.611 cmp_well vdd}

test comparator-8.1 {the deck draws every device on its own, units of a device with their own area} -body {
    set lines [split [mapgm::comparator::offset_deck $stage 3 150] \n]
    list [llength [lsearch -all -regexp $lines {^xm.* w=.* l=[0-9.]+$}]] \
        [lsearch -all -inline -regexp $lines { m=}] \
        [string match "*tt_mm" [lindex $lines 1]] \
        [lsearch -inline -glob $lines "setseed*"] [lsearch -inline -glob $lines "while*"] \
        [lsearch -inline -glob $lines "xmp1*"]
} -result {2 {{xmn1 d1  d1  0  0 sky130_fd_pr__nfet_01v8 w=12 l=1 m=5 mult=5}\
    {xmn2 out d1  0  0 sky130_fd_pr__nfet_01v8 w=12 l=1 m=5 mult=5}} 1 {setseed 3} {while k < 150}\
    {xmp1 d1  cm  cs vdd sky130_fd_pr__pfet_01v8_lvt w=49.11 l=1.5}}

test comparator-8.1a {a deck without the load's unit count is refused} -body {
    refusal {mapgm::comparator::offset_deck [dict remove $stage cmp_load_m] 1 100}
} -result {1 {MAPGM COMPARATOR INPUT cmp_load_m} {the sizes have no cmp_load_m}}

test comparator-8.2 {a deck without the input level is refused} -body {
    refusal {mapgm::comparator::offset_deck [dict remove $stage cmp_mid_input] 1 100}
} -result {1 {MAPGM COMPARATOR INPUT cmp_mid_input} {the sizes have no cmp_mid_input}}

test comparator-8.3 {a seed of zero is refused} -body {
    lrange [refusal {mapgm::comparator::offset_deck $stage 0 100}] 0 1
} -result {1 {MAPGM COMPARATOR MONTECARLO seed}}

# ----------------------------------------------------------------------------
# Sizing and Monte Carlo
# ----------------------------------------------------------------------------

set sized ""
test comparator-9.1 {the sizing holds the budget and every headroom} -body {
    set sized [mapgm::comparator::size [design] $limits]
    list [dict get $sized pass] [dict get $sized offset pass] [dict get $sized headroom_pass] \
        [expr {[dict get $sized offset total_mv] <= 2.6}]
} -result {1 1 1 1}

test comparator-9.2 {each budget term agrees with its hand value} -body {
    set inputs [design]
    set fixed [dict get $inputs fixed]
    set offset [dict get $sized offset]
    set point [dict get $sized offset_points [dict get $offset corner] [dict get $offset level]]
    set gain [dict get $point gain]
    set gmid [dict get $point gmid]
    set terms [dict get $offset terms_mv]
    set fits [file join $root build pelgrom]
    set nfet [mapgm::pelgrom::read [file join $fits nfet_01v8.tcl]]
    set lvt  [mapgm::pelgrom::read [file join $fits pfet_01v8_lvt.tcl]]

    # readout fingers of 5 um2 take the 4 um2 coefficient
    set readout [expr {[lindex [dict get $nfet a_vt single] 2] \
        / sqrt([dict get $fixed rd_w] * [dict get $fixed rd_l] * [dict get $fixed rd_m])}]
    set sink [expr {[lindex [dict get $nfet a_vt single] 3] \
        / sqrt([dict get $sized rsink_w] * [dict get $sized rsink_l] * [dict get $sized rsink_m]) \
        * [dict get $gmid sink] / [dict get $gmid readout]}]
    set pair [expr {sqrt(2.0) * [dict get $lvt a_vt value] \
        / sqrt([dict get $sized cmp_pair_w] * [dict get $sized cmp_pair_l]) / $gain}]
    # load fingers of 3 um2 take the 4 um2 coefficient
    set load [expr {sqrt(2.0) * [lindex [dict get $nfet a_vt single] 2] \
        / sqrt([dict get $sized cmp_load_w] * [dict get $sized cmp_load_l] * [dict get $sized cmp_load_m]) \
        * [dict get $gmid load] / [dict get $gmid pair] / $gain}]
    set total [expr {sqrt([tcl::mathop::+ {*}[lmap {name value} $terms {expr {$value ** 2}}]])}]
    list [near [dict get $terms readout] $readout 1e-6] \
        [near [dict get $terms readout_sink] $sink 1e-6] \
        [near [dict get $terms pair] $pair 1e-6] \
        [near [dict get $terms load] $load 1e-6] \
        [near [dict get $offset total_mv] $total 1e-9] \
        [expr {[dict get $offset dominant] eq "pair"}] \
        [expr {$gain > 0.7 && $gain < 0.95}]
} -result {1 1 1 1 1 1 1}

test comparator-9.3 {each headroom margin is its voltage less its need} -body {
    set checks {}
    dict for {corner byLevel} [dict get $sized headroom] {
        dict for {level byDevice} $byLevel {
            dict for {device entry} $byDevice {
                dict with entry {}
                lappend checks [expr {abs($margin - ($vds - $required)) < 1e-12
                    && $pass == ($margin >= 0) && $required > 0.08 && $required < 0.2}]
            }
        }
    }
    list [llength $checks] [lsort -unique $checks]
} -result {60 1}

test comparator-9.4 {the stage prediction is pair and load at the comparator input} -body {
    set lvt [mapgm::pelgrom::read [file join $root build pelgrom pfet_01v8_lvt.tcl]]
    set nfet [mapgm::pelgrom::read [file join $root build pelgrom nfet_01v8.tcl]]
    set gmid [dict get $sized offset_points tt 1.0 gmid]
    set pair [expr {sqrt(2.0) * [dict get $lvt a_vt value] \
        / sqrt([dict get $sized cmp_pair_w] * [dict get $sized cmp_pair_l])}]
    set load [expr {sqrt(2.0) * [lindex [dict get $nfet a_vt single] 2] \
        / sqrt([dict get $sized cmp_load_w] * [dict get $sized cmp_load_l] * [dict get $sized cmp_load_m]) \
        * [dict get $gmid load] / [dict get $gmid pair]}]
    list [near [dict get $sized stage_sigma_mv] [expr {hypot($pair, $load)}] 1e-9] \
        [near [dict get $sized headroom tt 1.0 readout_sink vds] [dict get $sized cmp_mid_input] 0] \
        [expr {[dict get $sized cmp_mid_input] > 0.5 && [dict get $sized cmp_mid_input] < 0.7}]
} -result {1 1 1}

test comparator-9.5 {the stage Monte Carlo lies within 25 % of the prediction} -body {
    set folder [file join $root build tests comparator montecarlo]
    set run [mapgm::comparator::offset_run $sized 1 120 $folder]
    set ratio [expr {[dict get $run sigma_mv] / [dict get $sized stage_sigma_mv]}]
    list [dict get $run count] [expr {abs($ratio - 1.0) <= 0.25}] \
        [expr {abs([dict get $run mean_mv]) < 3.0 * [dict get $run sigma_mv] / sqrt(120)}]
} -result {120 1 1}

test comparator-9.6 {the sizing's slowest decision is that of its points and lies within the aim} -body {
    set times {}
    dict for {corner byLevel} [dict get $sized offset_points] {
        dict for {level point} $byLevel {
            lappend times {*}[dict values [dict get $point delay]]
        }
    }
    set delay [dict get $sized delay]
    set units [dict get $sized cmp_tail_m]
    list [llength $times] [expr {[dict get $delay slowest time] == [tcl::mathfunc::max {*}$times]}] \
        [dict get $delay pass] [expr {[dict get $delay aim] == [dict get [design] cmp_delay_aim]}] \
        [expr {[dict get $delay slowest time] <= [dict get $delay aim]}] \
        [expr {[dict get $sized gain_p_m] * 40 == $units}] \
        [near [dict get $sized cmp_tail] [expr {$units * [dict get $delay currents tt pb]}] 1e-18]
} -result {30 1 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Worst point from planted operating points
# ----------------------------------------------------------------------------

# One point in the shape evaluate gives, from its terms and select terms.
# Gain, gm/ID and select fraction are round values, which the worst point
# does not depend on. The decisions of 5 and 6 us lie within the aim.
proc plantedPoint {terms {select {readout_select 0.5 replica_select 0.2}}} {
    dict create \
        terms             $terms \
        total             [mapgm::comparator::budget $terms] \
        gain              0.85 \
        rd                0.6 \
        delay             {up 5e-6 down 6e-6} \
        gmid              {readout 29 replica 29 pair 25 load 30 sink 26 tail 20} \
        select_fraction   0.2 \
        select_terms      $select \
        total_with_select [mapgm::comparator::budget [dict merge $terms $select]]
}

# Points by corner and level, each given as its pair term or its terms.
# The other terms are those of comparator-6.1.
proc plantedPoints {entries} {
    set points {}
    foreach {corner level terms} $entries {
        if {[llength $terms] == 1} {
            set terms [dict create readout 0.887 pair $terms load 1.0]
        }
        dict set points $corner $level [plantedPoint $terms]
    }
    return $points
}

# bias currents of every planted corner, those of tt rounded
set cornerBias {pb 12e-9 unit 0.6875e-9}

proc plantedCurrents {corners} {
    dict map {name corner} $corners {set ::cornerBias}
}

# the planted result, each point with the delay given for its tail
proc plantedDelays {result delays sizes} {
    set units [dict get $sizes cmp_tail_m]
    if {![dict exists $delays $units]} {
        return $result
    }
    dict for {corner byLevel} [dict get $result points] {
        dict for {level point} $byLevel {
            dict set result points $corner $level delay [dict get $delays $units]
        }
    }
    return $result
}

# The sizing on planted points. The operating points and the bias
# currents come from ngspice inside evaluate and Bias, so both are stood
# in for while the sizing runs and put back after it. Delays by tail
# units, where given, replace those of every point at that tail.
proc sizedOn {points {delays {}}} {
    set headroom {}
    dict for {corner byLevel} $points {
        dict for {level point} $byLevel {
            dict set headroom $corner $level pair {vds 0.3 required 0.1 margin 0.2 pass 1}
        }
    }
    set result [dict create points $points headroom $headroom sigma {pair 1.0 load 0.5}]
    rename mapgm::comparator::evaluate ::plantedEvaluate
    rename mapgm::comparator::Bias ::plantedBias
    proc mapgm::comparator::evaluate {sizes design limits currents} \
        "[list ::plantedDelays $result $delays] \$sizes"
    proc mapgm::comparator::Bias {design corners} {::plantedCurrents $corners}
    try {
        return [mapgm::comparator::size [design] $::limits]
    } finally {
        rename mapgm::comparator::evaluate {}
        rename ::plantedEvaluate mapgm::comparator::evaluate
        rename mapgm::comparator::Bias {}
        rename ::plantedBias mapgm::comparator::Bias
    }
}

proc worst {sized} {
    set offset [dict get $sized offset]
    list [dict get $offset corner] [dict get $offset level] \
        [format %.4f [dict get $offset total_mv]] [dict get $offset pass]
}

test comparator-10.1 {the worst point is found when it comes first} -body {
    # 0.887^2 + 2.0^2 + 1.0^2 = 5.786769, root 2.40557
    worst [sizedOn [plantedPoints {
        tt 0.5 2.0  tt 1.0 1.0  tt 1.5 1.0
        ss_cold 0.5 1.0  ss_cold 1.0 1.0  ss_cold 1.5 1.0
    }]]
} -result {tt 0.5 2.4056 1}

test comparator-10.2 {the worst point is found when it comes last} -body {
    worst [sizedOn [plantedPoints {
        tt 0.5 1.0  tt 1.0 1.0  tt 1.5 1.0
        ss_cold 0.5 1.0  ss_cold 1.0 1.0  ss_cold 1.5 2.0
    }]]
} -result {ss_cold 1.5 2.4056 1}

test comparator-10.3 {pair terms 1 uV apart give the worse point in either order} -body {
    # a pair of 2.001 mV: 0.887^2 + 2.001^2 + 1.0^2 = 5.790770, root 2.40640
    list [worst [sizedOn [plantedPoints {tt 0.5 2.0 tt 1.0 1.0 tt 1.5 2.001}]]] \
        [worst [sizedOn [plantedPoints {tt 0.5 2.001 tt 1.0 1.0 tt 1.5 2.0}]]]
} -result {{tt 1.5 2.4064 1} {tt 0.5 2.4064 1}}

test comparator-10.4 {a worst point of 2.6 mV meets the budget} -body {
    # 1.0^2 + 2.4^2 = 6.76, root 2.6
    set sized [sizedOn [plantedPoints {tt 0.5 {readout 1.0 pair 2.4} tt 1.0 1.0 tt 1.5 1.0}]]
    list {*}[worst $sized] [dict get $sized pass] [dict get $sized offset dominant]
} -result {tt 0.5 2.6000 1 1 pair}

test comparator-10.5 {a worst point 1 uV over 2.6 mV fails the budget} -body {
    # 1.0^2 + 2.401^2 = 6.764801, root 2.600923
    set sized [sizedOn [plantedPoints {tt 0.5 1.0 tt 1.0 1.0 tt 1.5 {readout 1.0 pair 2.401}}]]
    list {*}[worst $sized] [dict get $sized pass]
} -result {tt 1.5 2.6009 0 0}

test comparator-10.6 {the worst point with the select switches in either order} -body {
    # 0.887^2 + 1.0^2 + 1.0^2 + 1.2^2 + 0.2^2 = 4.266769, root 2.06562
    set terms {readout 0.887 pair 1.0 load 1.0}
    set small [plantedPoint $terms {readout_select 1.0 replica_select 0.2}]
    set large [plantedPoint $terms {readout_select 1.2 replica_select 0.2}]
    lmap order [list [list $small $large] [list $large $small]] {
        lassign $order first last
        set points [dict create tt [dict create 0.5 $first 1.0 $small 1.5 $last]]
        set select [dict get [sizedOn $points] select]
        list [dict get $select level] [format %.3f [dict get $select total_mv]]
    }
} -result {{1.5 2.066} {0.5 2.066}}

test comparator-10.7 {a point whose other terms exceed the budget fails the sizing by name} -body {
    # 2.0^2 + 1.7^2 = 6.89, root 2.62488
    set sized [sizedOn [plantedPoints {tt 0.5 1.0 tt 1.0 1.0 tt 1.5 {readout 2.0 load 1.7}}]]
    list {*}[worst $sized] [dict get $sized pass] [dict get $sized cmp_pair_w] \
        [lmap entry [dict get $sized offset short] {lrange $entry 0 1}]
} -result {tt 1.5 2.6249 0 0 200.000 {{tt 1.5}}}

test comparator-10.8 {a garbled budget is refused before any run} -body {
    refusal {mapgm::comparator::size [dict replace [design] cmp_budget_mv 2.6x] $limits}
} -result {1 {MAPGM COMPARATOR INPUT cmp_budget_mv} {design input cmp_budget_mv is "2.6x", not a positive number}}

test comparator-10.9 {a missing budget is refused by name} -body {
    refusal {mapgm::comparator::size [dict remove [design] cmp_budget_mv] $limits}
} -result {1 {MAPGM COMPARATOR INPUT cmp_budget_mv} {the design inputs have no cmp_budget_mv}}

# Headroom of the pair is read below the higher of the run's and the
# table's load gate. Levels 1 and 2 of the planted run put the run's gate
# under and over the table's, which lies near 0.41 V.
test comparator-10.10 {the pair's headroom is taken from the higher load gate, either one} -setup {
    set tt [file join $cases comparator_tt.limits.toml]
    set ::plantedOutput [readCase comparator_op_levels.out]
    rename mapgm::ngspice::batch ::plantedBatch
    proc mapgm::ngspice::batch {jobs args} {
        set results {}
        foreach job $jobs {
            dict set results [lindex $job 0] $::plantedOutput
        }
        return $results
    }
} -body {
    set inputs [design]
    set result [mapgm::comparator::evaluate [mapgm::comparator::Sizes $inputs 51.915 40] $inputs $tt \
        [dict create tt $cornerBias]]
    lmap level {0.5 1.0} {
        set run   [dict get $result points tt $level load_gate run]
        set table [dict get $result points tt $level load_gate table]
        set vds   [dict get $result headroom tt $level pair vds]
        list $run [expr {$table > 0.1 && $table < 0.7}] \
            [near $vds [expr {0.807432 - max($run, $table)}] 1e-12] \
            [near $vds [expr {0.807432 - $run}] 1e-12]
    }
} -cleanup {
    rename mapgm::ngspice::batch {}
    rename ::plantedBatch mapgm::ngspice::batch
} -result {{0.1 1 1 0} {0.7 1 1 1}}

test comparator-10.11 {bias currents without a corner of the limits are refused before any run} -body {
    set inputs [design]
    set tt [file join $cases comparator_tt.limits.toml]
    refusal {mapgm::comparator::evaluate [mapgm::comparator::Sizes $inputs 51.915 40] $inputs $tt \
        [dict create ss_cold $cornerBias]}
} -result {1 {MAPGM COMPARATOR RUN bias} {the bias currents have no corner tt}}

# ----------------------------------------------------------------------------
# Column bias
# ----------------------------------------------------------------------------

test comparator-11.1 {the bias deck runs the PTAT bias alone and prints both currents} -body {
    set lines [split [mapgm::comparator::bias_deck {process tt temp 27 vdd 1.80 passive typ} tt] \n]
    list [lindex $lines 0] [expr {".include lvq_learn.spice" in $lines}] \
        [lsearch -inline -glob $lines "xpt *"] [lsearch -all -inline -glob $lines "echo *"] \
        [lindex $lines end]
} -result {{column bias at tt} 1 {xpt vdd 0 pb nb lvq_ptat} {{echo pb_current = $&pb}\
    {echo nb_current = $&nb}} .end}

test comparator-11.2 {a bias run gives the PB current and one NB unit's share} -body {
    # 1.09998e-8 A over 16 units = 6.874875e-10 A
    set bias [mapgm::comparator::bias_parse [readCase comparator_bias_good.out] 16]
    list [dict get $bias pb] [near [dict get $bias unit] 6.874875e-10 1e-22]
} -result {1.20401E-08 1}

test comparator-11.3 {a bias run without the NB current is refused} -body {
    refusal {mapgm::comparator::bias_parse [readCase comparator_bias_missing.out] 16}
} -result {1 {MAPGM COMPARATOR RUN bias} {the bias run prints nb_current 0 times, not once}}

test comparator-11.4 {a bias run that prints the PB current twice is refused} -body {
    refusal {mapgm::comparator::bias_parse [readCase comparator_bias_twice.out] 16}
} -result {1 {MAPGM COMPARATOR RUN bias} {the bias run prints pb_current 2 times, not once}}

test comparator-11.5 {a garbled bias current is refused} -body {
    refusal {mapgm::comparator::bias_parse [readCase comparator_bias_garbled.out] 16}
} -match glob -result {1 {MAPGM COMPARATOR RUN bias} *nb_current has no number*}

test comparator-11.6 {a bias that carries no current has not started} -body {
    refusal {mapgm::comparator::bias_parse [readCase comparator_bias_zero.out] 16}
} -result {1 {MAPGM COMPARATOR RUN bias} {the bias carries pb_current = 0 A, so it has not started}}

# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

# A point whose output conductance, kick and Miller capacitance are too
# small to count, so that the pair's output ramps on one current and O2
# has a closed form. The replica settles in 4 ns, which the closed form
# leaves out.
set edge {tail 1e-7 gain_load 1e-8 sink 4e-8 vdd 1.8 follower 0.8 follower_g 1e-6
    pair_gmid 20 refs_c 4e-15 out_c 1e-13 o2_c 1e-13 out_g 1e-12 gate_gmid 25
    balance 0.4 low 0.3 high 0.5 rd_c 1e-13 kick_c 1e-19 miller_c 1e-19
    readout_g 1e-6 source_follows 0.5}

test comparator-12.1 {a decision up and down agrees with its hand value within 1 %} -body {
    # pair current 1e-7 x tanh(20 x 0.8 x 2e-3 / 2) = 1e-7 x tanh(0.016) = 1.59986e-9 A
    # output ramp 1.59986e-9 / 1e-13 = 15998.6 V/s, 0.1 V to the balance in 6.25053e-6 s
    # gain nfet past it 1e-8 exp(a t), a = 25 x 15998.6 = 399966 /s
    # O2 half swing on the load current 1e-13 x 0.9 / 1e-8 = C = 9e-6 s, aC = 3.59969
    # up: exp(y) - 1 - y = aC, y = 1.86660 by Newton, y / a = 4.66691e-6 s
    # down: y - 1 + exp(-y) = aC, y = 4.58954, y / a = 1.14748e-5 s
    # up 1.09174e-5 s, down 1.77254e-5 s, the replica's settling left out
    set times [mapgm::comparator::decision $edge 2e-3 15.625e-3]
    list [expr {abs([dict get $times up] / 1.09174e-5 - 1) < 0.01}] \
        [expr {abs([dict get $times down] / 1.77254e-5 - 1) < 0.01}]
} -result {1 1}

test comparator-12.2 {half the overdrive takes longer both ways} -body {
    set full [mapgm::comparator::decision $edge 2e-3 15.625e-3]
    set half [mapgm::comparator::decision $edge 1e-3 15.625e-3]
    list [expr {[dict get $half up] > [dict get $full up]}] \
        [expr {[dict get $half down] > [dict get $full down]}]
} -result {1 1}

test comparator-12.3 {a point without a node capacitance is refused} -body {
    refusal {mapgm::comparator::decision [dict remove $edge o2_c] 2e-3 15.625e-3}
} -result {1 {MAPGM COMPARATOR DELAY o2_c} {the delay rule has no o2_c}}

test comparator-12.4 {a garbled value or overdrive is refused} -body {
    list [refusal {mapgm::comparator::decision [dict replace $edge out_c 1e-13x] 2e-3 15.625e-3}] \
        [refusal {mapgm::comparator::decision $edge 2e-3x 15.625e-3}]
} -result {{1 {MAPGM COMPARATOR DELAY out_c} {the delay rule's out_c is "1e-13x", not a positive number}}\
    {1 {MAPGM COMPARATOR DELAY overdrive} {the delay rule's overdrive is "2e-3x", not a positive number}}}

test comparator-12.5 {an overdrive of a whole step is refused, 25 uV under it decides} -body {
    list [refusal {mapgm::comparator::decision $edge 15.625e-3 15.625e-3}] \
        [lsort [dict keys [mapgm::comparator::decision $edge 15.6e-3 15.625e-3]]]
} -result {{1 {MAPGM COMPARATOR DELAY overdrive} {an overdrive of 15.625e-3 V is not under the code\
    step of 15.625e-3 V}} {down up}}

test comparator-12.6 {an output one code before that lies on one side of the balance is refused} -body {
    lmap sides {{0.45 0.5} {0.3 0.35} {0.4 0.5}} {
        lassign $sides low high
        lrange [refusal {mapgm::comparator::decision [dict replace $edge low $low high $high] \
            2e-3 15.625e-3}] 0 1
    }
} -result {{1 {MAPGM COMPARATOR DELAY balance}} {1 {MAPGM COMPARATOR DELAY balance}}\
    {1 {MAPGM COMPARATOR DELAY balance}}}

# ----------------------------------------------------------------------------
# Slowest decision and the delay aim
# ----------------------------------------------------------------------------

proc decided {time} {
    list time [format %.3g [dict get $time time]] corner [dict get $time corner] \
        level [dict get $time level] direction [dict get $time direction]
}

test comparator-13.1 {the slower direction is found, down or up} -body {
    list [decided [mapgm::comparator::slowest {
        tt {0.5 {delay {up 2e-6 down 3e-6}} 1.0 {delay {up 1e-6 down 1e-6}}}
    }]] [decided [mapgm::comparator::slowest {
        tt {0.5 {delay {up 1e-6 down 1e-6}} 1.0 {delay {up 3e-6 down 2e-6}}}
    }]]
} -result {{time 3e-06 corner tt level 0.5 direction down} {time 3e-06 corner tt level 1.0 direction up}}

test comparator-13.2 {the slowest point is found at the first corner and at the last} -body {
    list [decided [mapgm::comparator::slowest {
        tt      {0.5 {delay {up 4e-6 down 2e-6}} 1.5 {delay {up 1e-6 down 1e-6}}}
        ss_cold {0.5 {delay {up 3e-6 down 3.5e-6}} 1.5 {delay {up 1e-6 down 1e-6}}}
    }]] [decided [mapgm::comparator::slowest {
        tt      {0.5 {delay {up 3e-6 down 3.5e-6}} 1.5 {delay {up 1e-6 down 1e-6}}}
        ss_cold {0.5 {delay {up 1e-6 down 1e-6}} 1.5 {delay {up 2e-6 down 4e-6}}}
    }]]
} -result {{time 4e-06 corner tt level 0.5 direction up} {time 4e-06 corner ss_cold level 1.5 direction down}}

test comparator-13.3 {points without a decision time are refused} -body {
    refusal {mapgm::comparator::slowest {tt {0.5 {delay {}}}}}
} -result {1 {MAPGM COMPARATOR DELAY points} {no decision time was computed}}

# tail, gain load units, tail current, pass of the delay and of the sizing
proc tailOf {sized} {
    list [dict get $sized cmp_tail_m] [dict get $sized gain_p_m] \
        [format %.4g [dict get $sized cmp_tail]] [dict get $sized delay pass] [dict get $sized pass]
}

test comparator-13.4 {a decision 1 ns within the aim passes at the first tail step} -body {
    # 40 x 12 nA = 480 nA
    set aim [dict get [design] cmp_delay_aim]
    set sized [sizedOn [plantedPoints {tt 0.5 1.0 tt 1.0 1.0 tt 1.5 1.0}] \
        [dict create 40 [list up [expr {$aim - 1e-9}] down [expr {$aim / 2}]]]]
    set history [dict get $sized delay history]
    list {*}[tailOf $sized] [llength $history] \
        [near [dict get [lindex $history 0] slowest_us] [expr {1e6 * $aim - 1e-3}] 1e-9] \
        [dict get $sized delay slowest direction]
} -result {40 1 4.8e-07 1 1 1 1 up}

test comparator-13.5 {a decision 1 ns past the aim moves the tail one step} -body {
    # 80 x 12 nA = 960 nA
    set aim [dict get [design] cmp_delay_aim]
    set sized [sizedOn [plantedPoints {tt 0.5 1.0 tt 1.0 1.0 tt 1.5 1.0}] [dict create \
        40 [list up [expr {$aim / 2}] down [expr {$aim + 1e-9}]] \
        80 [list up [expr {$aim / 2}] down [expr {$aim * 0.8}]]]]
    set history [dict get $sized delay history]
    list {*}[tailOf $sized] [lmap entry $history {dict get $entry tail_m}] \
        [lmap entry $history {expr {1e-6 * [dict get $entry slowest_us] > $aim}}]
} -result {80 2 9.6e-07 1 1 {40 80} {1 0}}

test comparator-13.6 {a decision past the aim at every step fails after the last step} -body {
    # 8 steps of 40 units, 320 x 12 nA = 3.84 uA
    set aim [dict get [design] cmp_delay_aim]
    set delays {}
    for {set units 40} {$units <= 320} {incr units 40} {
        dict set delays $units [list up [expr {$aim + 1e-9}] down [expr {$aim / 2}]]
    }
    set sized [sizedOn [plantedPoints {tt 0.5 1.0 tt 1.0 1.0 tt 1.5 1.0}] $delays]
    list {*}[tailOf $sized] [llength [dict get $sized delay history]] [dict get $sized offset pass]
} -result {320 8 3.84e-06 0 0 8 1}

cleanupTests
