# ============================================================================
# comparator.tcl  comparator front end from one offset budget
# ============================================================================

namespace eval mapgm::comparator {
    namespace export size evaluate coefficient refer budget dominant required \
        margin solve round up check offset_deck offset_parse offset_run \
        bias_deck bias_parse decision

    variable repository [file dirname [file dirname $mapgm::home]]
    variable tables     [file join $repository build char]
    variable fits       [file join $repository build pelgrom]
    variable runs       [file join $repository build comparator]

    # design inputs and the kind of value each holds
    variable inputs {
        cmp_budget_mv  positive
        cmp_margin_ut  positive
        cmp_levels     levels
        cmp_well       well
        cmp_pair_l     positive
        cmp_pair_w_max positive
        cmp_load_w     positive
        cmp_load_l     positive
        cmp_load_m     whole
        cmp_tail_w     positive
        cmp_tail_l     positive
        cmp_overdrive  positive
        cmp_step       positive
        cmp_delay_aim  positive
        rep_ratio      whole
        rsink_w        positive
        rsink_l        positive
        rsink_m        whole
    }

    # sizes of the cell and the column drawn as chosen
    variable fixed {rd_w rd_l rd_m sel_w sel_l gain_n_w gain_n_l gain_p_w gain_p_l
                    logic_n_w logic_p_w logic_l arm_w arm_l}

    # devices
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable lvt  sky130_fd_pr__pfet_01v8_lvt

    # VDS of the saturated look-ups, a grid value of every table
    variable saturated 0.45

    # Boltzmann constant over the electron charge, V/K
    variable thermal 8.617333e-5

    # loop gain that balances the drains in the offset deck
    variable loop 1000

    # rounds of the pair width against the budget
    variable rounds 5

    # tail steps of the delay rule, and its integration steps
    variable tailSteps 8
    variable slices 4000

    variable Cache
}

# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------

proc mapgm::comparator::Refuse {kind name message} {
    return -code error -errorcode [list MAPGM COMPARATOR $kind $name] $message
}

# one design input, checked for its kind
proc mapgm::comparator::Input {design name} {
    variable inputs

    if {![dict exists $design $name]} {
        Refuse INPUT $name "the design inputs have no $name"
    }
    set value [dict get $design $name]
    set kind [dict get $inputs $name]
    switch -- $kind {
        well {
            if {$value ni {vdd source}} {
                Refuse INPUT $name "design input $name is \"$value\", not vdd or source"
            }
            return $value
        }
        levels {
            if {![string is list $value] || [llength $value] < 3 || [llength $value] % 2 == 0} {
                Refuse INPUT $name "design input $name is \"$value\", not an odd list of\
                    three or more levels"
            }
            set previous -Inf
            foreach level $value {
                if {![mapgm::ngspice::Finite $level] || $level <= $previous} {
                    Refuse INPUT $name "design input $name is \"$value\", not rising numbers"
                }
                set previous $level
            }
            return $value
        }
    }
    if {![mapgm::ngspice::Finite $value] || $value <= 0} {
        Refuse INPUT $name "design input $name is \"$value\", not a positive number"
    }
    if {$kind eq "whole" && ![string is integer -strict $value]} {
        Refuse INPUT $name "design input $name is \"$value\", not a whole number"
    }
    return $value
}

# one size of the cell's fixed sizes
proc mapgm::comparator::Fixed {design name} {
    if {![dict exists $design fixed $name]} {
        Refuse INPUT $name "the design inputs have no fixed size $name"
    }
    set value [dict get $design fixed $name]
    if {![mapgm::ngspice::Finite $value] || $value <= 0} {
        Refuse INPUT $name "fixed size $name is \"$value\", not a positive number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# nearest point of the manufacturing grid
proc mapgm::comparator::round {value} {
    return [mapgm::size::round $value]
}

# next grid point at or above a value
proc mapgm::comparator::up {value} {
    set grid $mapgm::size::grid
    return [format %.3f [expr {$grid * ceil($value / $grid - 1e-9)}]]
}

# a size under the device's minimum is refused, never raised to it
proc mapgm::comparator::check {device name width length} {
    if {[catch {mapgm::size::minimum $device $name $width $length} message options]} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {MAPGM SIZE MINIMUM}} {
            Refuse MINIMUM $name $message
        }
        return -options $options $message
    }
}

# ----------------------------------------------------------------------------
# Tables and fits
# ----------------------------------------------------------------------------

proc mapgm::comparator::Table {device corner} {
    variable tables
    variable Cache

    if {![info exists Cache($tables,$device,$corner)]} {
        set Cache($tables,$device,$corner) [Lut [list mapgm::lut::table $device $corner $tables]]
    }
    return $Cache($tables,$device,$corner)
}

# a look-up outside a table is refused under the comparator's code
proc mapgm::comparator::Lut {command} {
    if {[catch {uplevel 1 $command} result options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {MAPGM LUT}} {
            Refuse LUT [lindex $code 2] $result
        }
        return -options $options $result
    }
    return $result
}

proc mapgm::comparator::Fit {device} {
    variable fits

    set path [file join $fits $device.tcl]
    if {[catch {mapgm::pelgrom::read $path} fit]} {
        Refuse PELGROM $device $fit
    }
    return $fit
}

# Coefficient of VT mismatch in mV.um for one finger of W x L. Where the
# fit's areas disagree with Pelgrom's law (Bartlett above its 95 % point)
# the coefficient of the nearest fit area is taken, because the kit's
# nfet_01v8 coefficient doubles from 16 to 0.21 um2 and the pooled value
# would understate small devices. A finger under the smallest fit area
# lies outside the fit and is refused.
proc mapgm::comparator::coefficient {fit width length} {
    if {[catch {dict get $fit a_vt} single] || [catch {dict size $single}]} {
        Refuse PELGROM a_vt "the Pelgrom fit has no a_vt"
    }
    foreach key {value areas single bartlett critical} {
        if {![dict exists $single $key]} {
            Refuse PELGROM $key "the Pelgrom fit has no a_vt $key"
        }
    }
    set areas [dict get $single areas]
    if {[llength $areas] < 1 || [llength $areas] != [llength [dict get $single single]]} {
        Refuse PELGROM single "the Pelgrom fit has [llength [dict get $single single]]\
            coefficients for [llength $areas] areas"
    }
    foreach value [concat $areas [dict get $single single] [dict get $single value] \
            [dict get $single bartlett] [dict get $single critical]] {
        if {![mapgm::ngspice::Finite $value] || $value <= 0} {
            Refuse PELGROM value "the Pelgrom fit holds \"$value\", not a positive number"
        }
    }
    set area [expr {double($width) * $length}]
    if {$area < [tcl::mathfunc::min {*}$areas]} {
        Refuse PELGROM area [format "a finger of %g x %g um (%g um2) lies under the\
            smallest fit area of %g um2" $width $length $area [tcl::mathfunc::min {*}$areas]]
    }
    if {[dict get $single bartlett] <= [dict get $single critical]} {
        return [dict create value [dict get $single value] basis pooled]
    }
    set best ""
    foreach fitArea $areas value [dict get $single single] {
        set distance [expr {abs(log($area / $fitArea))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set chosen [dict create value $value basis "area $fitArea um2"]
        }
    }
    return $chosen
}

# VT sigma in mV of m independent fingers
proc mapgm::comparator::Sigma {fit width length {fingers 1}} {
    set value [dict get [coefficient $fit $width $length] value]
    return [expr {$value / sqrt($width * $length * $fingers)}]
}

# Gate voltage at which count units of width W carry a current, at one
# drain voltage. ID/W is read at the unit's width, since the kit bins its
# models in width, and rises with VGS everywhere in the tables.
proc mapgm::comparator::Gate {table width count length current vds} {
    set grid [dict get $table vgs]
    set low  [lindex $grid 0]
    set high [lindex $grid end]
    set density [expr {$current / ($width * $count)}]
    set least [Lut [list mapgm::lut::lookup $table id_w $width $length $low $vds]]
    set most  [Lut [list mapgm::lut::lookup $table id_w $width $length $high $vds]]
    if {$density < $least || $density > $most} {
        Refuse LUT DENSITY [format "%s at %s: %.3g A/um at W %g um, L %g um lies outside\
            the table's %.3g to %.3g A/um" [dict get $table device] [dict get $table corner] \
            $density $width $length $least $most]
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[mapgm::lut::lookup $table id_w $width $length $middle $vds] > $density} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# gm/ID of a saturated device at its current density
proc mapgm::comparator::Gmid {table width count length current} {
    variable saturated
    set gate [Gate $table $width $count $length $current $saturated]
    return [Lut [list mapgm::lut::lookup $table gm_id $width $length $gate $saturated]]
}

# largest gm/ID of the curve, the weak-inversion limit 1/(n UT)
proc mapgm::comparator::Peak {table width length} {
    variable saturated
    set peak 0.0
    foreach gate [dict get $table vgs] {
        set value [Lut [list mapgm::lut::lookup $table gm_id $width $length $gate $saturated]]
        set peak [expr {max($peak, $value)}]
    }
    return $peak
}

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

# One term of the budget in mV, referred to the stored y. Followers move
# RD by gm/(gm + gmb) of their VT, and RD moves by the same fraction of y,
# so a follower's VT counts 1:1 and a sink's current error counts through
# the follower's gate gm/ID. Pair and load are divided by that fraction.
# A select switch moves RD by gm/(gm + gmb + gds) of its VT, which is
# nothing while it conducts well and a fifth near its threshold.
proc mapgm::comparator::refer {kind sigma args} {
    switch -- $kind {
        follower {
            Arguments $kind $args 0
            return [expr {double($sigma)}]
        }
        sink {
            lassign [Arguments $kind $args 2] sink follower
            return [expr {$sigma * $sink / $follower}]
        }
        pair {
            lassign [Arguments $kind $args 1] gain
            return [expr {sqrt(2.0) * $sigma / $gain}]
        }
        load {
            lassign [Arguments $kind $args 3] load pair gain
            return [expr {sqrt(2.0) * $sigma * $load / $pair / $gain}]
        }
        switch {
            lassign [Arguments $kind $args 2] fraction gain
            return [expr {$sigma * $fraction / $gain}]
        }
    }
    Refuse TERM $kind "unknown term kind $kind: follower, sink, pair, load or switch"
}

proc mapgm::comparator::Arguments {kind values count} {
    if {[llength $values] != $count} {
        Refuse TERM $kind "a $kind term takes $count figures after sigma, not [llength $values]"
    }
    foreach value $values {
        if {![mapgm::ngspice::Finite $value] || $value <= 0} {
            Refuse TERM $kind "a $kind term needs positive figures, not \"$value\""
        }
    }
    return $values
}

# root sum of squares of a dict of terms
proc mapgm::comparator::budget {terms} {
    set sum 0.0
    dict for {name value} $terms {
        if {![mapgm::ngspice::Finite $value] || $value < 0} {
            Refuse TERM $name "offset term $name is \"$value\", not a number of mV"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# name of the largest term
proc mapgm::comparator::dominant {terms} {
    budget $terms
    set name ""
    dict for {term value} $terms {
        if {$name eq "" || $value > $largest} {
            set name $term
            set largest $value
        }
    }
    if {$name eq ""} {
        Refuse TERM none "no offset terms to compare"
    }
    return $name
}

# Drain-source voltage a device needs to stay saturated: count thermal
# voltages above a VDSsat-like overdrive 2/(gm/ID) - 2/(gm/ID)peak, which
# is zero in weak inversion and the square-law overdrive in strong.
proc mapgm::comparator::required {gmid peak temp count} {
    variable thermal
    foreach value [list $gmid $peak $count] {
        if {![mapgm::ngspice::Finite $value] || $value <= 0} {
            Refuse TERM required "a headroom needs positive gm/ID and count, not \"$value\""
        }
    }
    set thermalVoltage [expr {$thermal * ($temp + 273.15)}]
    set overdrive [expr {max(0.0, 2.0 / $gmid - 2.0 / $peak)}]
    return [expr {$overdrive + $count * $thermalVoltage}]
}

# one headroom entry, passed when the device has what it needs
proc mapgm::comparator::margin {vds need} {
    foreach value [list $vds $need] {
        if {![mapgm::ngspice::Finite $value]} {
            Refuse TERM headroom "a headroom needs numbers, not \"$value\""
        }
    }
    return [dict create vds $vds required $need margin [expr {$vds - $need}] \
        pass [expr {$vds >= $need}]]
}

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Column bias
# ----------------------------------------------------------------------------

# The column's PTAT bias alone at one corner, from the committed netlist
# and a sizing file of the design's fixed sizes in the run folder.
proc mapgm::comparator::bias_deck {corner name} {
    return [join [list "column bias at $name" \
        {*}[mapgm::ngspice::header [dict get $corner process] [dict get $corner temp] \
            [dict get $corner passive]] \
        ".include lvq_learn.spice" \
        "vdd vdd 0 [dict get $corner vdd]" \
        "xpt vdd 0 pb nb lvq_ptat" \
        .control op \
        "let pb = abs(@m.xpt.xmpb.msky130_fd_pr__pfet_01v8\[id\])" \
        "let nb = abs(@m.xpt.xmp3.msky130_fd_pr__pfet_01v8_lvt\[id\])" \
        {echo pb_current = $&pb} {echo nb_current = $&nb} \
        .endc .end] \n]
}

# PB diode current and the current of one NB sink unit. A bias that did
# not start at the operating point carries no current and is refused.
proc mapgm::comparator::bias_parse {text units} {
    if {[catch {mapgm::ngspice::figures $text} figures]} {
        Refuse RUN bias $figures
    }
    set found {}
    foreach {key value} $figures {
        dict lappend found $key $value
    }
    foreach key {pb_current nb_current} {
        if {![dict exists $found $key] || [llength [dict get $found $key]] != 1} {
            Refuse RUN bias "the bias run prints $key [expr {[dict exists $found $key] ? \
                [llength [dict get $found $key]] : 0}] times, not once"
        }
        if {[dict get $found $key] < 1e-12} {
            Refuse RUN bias "the bias carries $key = [dict get $found $key] A, so it has not started"
        }
    }
    return [dict create pb [dict get $found pb_current] \
        unit [expr {[dict get $found nb_current] / $units}]]
}

# currents of the bias at every corner
proc mapgm::comparator::Bias {design corners} {
    variable runs
    variable repository

    set jobs {}
    dict for {name corner} $corners {
        set folder [file join $runs bias-$name]
        file delete -force $folder
        file mkdir $folder
        set lines [list "* fixed sizes for the bias run"]
        dict for {size value} [dict get $design fixed] {
            lappend lines ".param $size = $value"
        }
        foreach size {cmp_tail_l rsink_w rsink_l} {
            lappend lines ".param $size = [Input $design $size]"
        }
        set channel [open [file join $folder lvq_sizes.spice] w]
        puts $channel [join $lines \n]
        close $channel
        file copy [file join $repository spice lvq_learn.spice] $folder
        lappend jobs [list $name [bias_deck $corner $name] $folder]
    }
    if {[catch {mapgm::ngspice::batch $jobs} outputs]} {
        Refuse RUN bias $outputs
    }
    set units [Fixed $design ptat_nb_m]
    return [dict map {name text} $outputs {bias_parse $text $units}]
}

# Both follower chains, sinks, tail and the pair with its load at one
# corner, with y and the reference on the same level. The cell's
# select switch is copied into the replica chain so that the two
# chains shift alike. The sinks and the tail carry the corner's bias
# currents, and the gain stage and output inverter load the pair, so
# that the node capacitances of the delay rule are read here too.
proc mapgm::comparator::Deck {sizes corner name levels currents {before 0}} {
    variable nfet
    variable pfet
    variable lvt

    dict with sizes {}
    dict with currents {}
    set well [expr {$cmp_well eq "vdd" ? "vdd" : "cs"}]
    set lines [list "comparator front end at $name, both chains on one level"]
    lappend lines {*}[mapgm::ngspice::header [dict get $corner process] \
        [dict get $corner temp] [dict get $corner passive]]
    lappend lines \
        "vdd  vdd 0 [dict get $corner vdd]" \
        "vy   y   0 [lindex $levels 0]" \
        "xmrd vdd y   rs  0 $nfet w=$rd_w l=$rd_l m=$rd_m mult=$rd_m" \
        "xmsl rs  vdd rd  0 $nfet w=$sel_w l=$sel_l" \
        "xmrs rd  vbs 0   0 $nfet w=$rsink_w l=$rsink_l m=$rsink_m mult=$rsink_m" \
        "vdif yr  y   0" \
        "xmrp vdd yr  qs  0 $nfet w=$rep_w l=$rep_l m=$rep_m mult=$rep_m" \
        "xmql qs  vdd ref 0 $nfet w=$rep_sel_w l=$rep_sel_l m=$rep_sel_m mult=$rep_sel_m" \
        "xmqs ref vbs 0   0 $nfet w=$rsink_w l=$rsink_l m=$rep_sink_m mult=$rep_sink_m" \
        "xmsb vbs vbs 0   0 $nfet w=$rsink_w l=$rsink_l m=$rsink_m mult=$rsink_m" \
        "ibs  vdd vbs [expr {$rsink_m * $unit}]" \
        "xmtb vbt vbt vdd vdd $pfet w=$cmp_tail_w l=$cmp_tail_l" \
        "ibt  vbt 0   $pb" \
        "xmt  cs  vbt vdd vdd $pfet w=$cmp_tail_w l=$cmp_tail_l m=$cmp_tail_m mult=$cmp_tail_m" \
        "xmp1 d1  ref cs  $well $lvt w=$cmp_pair_w l=$cmp_pair_l" \
        "xmp2 out rd  cs  $well $lvt w=$cmp_pair_w l=$cmp_pair_l" \
        "xmn1 d1  d1  0   0 $nfet w=$cmp_load_w l=$cmp_load_l m=$cmp_load_m mult=$cmp_load_m" \
        "xmn2 out d1  0   0 $nfet w=$cmp_load_w l=$cmp_load_l m=$cmp_load_m mult=$cmp_load_m" \
        "xmg  o2  out 0   0 $nfet w=$gain_n_w l=$gain_n_l" \
        "xmgl o2  vbt vdd vdd $pfet w=$gain_p_w l=$gain_p_l m=$gain_p_m mult=$gain_p_m" \
        "xmcn cmp o2  0   0 $nfet w=$logic_n_w l=$logic_l" \
        "xmcp cmp o2  vdd vdd $pfet w=$logic_p_w l=$logic_l" \
        "xmaz out 0   0   0 $nfet w=$arm_w l=$arm_l" \
        "xmao o2  vdd vdd vdd $pfet w=$arm_w l=$arm_l" \
        .control
    set index 0
    foreach level $levels {
        incr index
        lappend lines "alter vy dc = $level" op
        foreach node {rd ref rs cs d1 out} {
            lappend lines "echo level${index}_$node = \$&v($node)"
        }
        foreach {device instance model quantities} [list \
                readout xmrd $nfet {gm gmbs id} \
                replica xmrp $nfet {gm gmbs id} \
                pair    xmp1 $lvt  {gm id} \
                select  xmsl $nfet {gm gmbs gds}] {
            foreach quantity $quantities {
                lappend lines "let value = abs(@m.$instance.m$model\[$quantity\])" \
                    "echo level${index}_${device}_$quantity = \$&value"
            }
        }

        # node capacitances and conductances
        foreach {node terms} [list \
                refs_c [list xmp1 $lvt cgg xmp1 $lvt cgso xmp1 $lvt cgdo xmqs $nfet capbd \
                           xmqs $nfet cgdo xmql $nfet capbs xmql $nfet capbd xmrp $nfet capbs] \
                out_c  [list xmg $nfet cgg xmg $nfet cgso xmg $nfet cgdo xmp2 $lvt capbd \
                           xmn2 $nfet capbd xmn2 $nfet cgd xmn2 $nfet cgdo \
                           xmaz $nfet capbd xmaz $nfet cgdo] \
                o2_c   [list xmg $nfet capbd xmg $nfet cgdo xmgl $pfet capbd xmgl $pfet cgdo \
                           xmcn $nfet cgg xmcp $pfet cgg xmao $pfet capbd xmao $pfet cgdo] \
                out_g  [list xmp2 $lvt gds xmn2 $nfet gds] \
                rd_c   [list xmp2 $lvt cgg xmp2 $lvt cgso xmp2 $lvt cgdo xmrs $nfet capbd \
                           xmrs $nfet cgdo xmsl $nfet capbs xmsl $nfet capbd xmrd $nfet capbs] \
                kick_c [list xmp2 $lvt cgs xmp2 $lvt cgso] \
                miller_c [list xmp2 $lvt cgd xmp2 $lvt cgdo] \
                gate_gm [list xmg $nfet gm] \
                gate_id [list xmg $nfet id]] {
            set sum [join [lmap {instance model quantity} $terms {
                format {abs(@m.%s.m%s[%s])} $instance $model $quantity
            }] " + "]
            lappend lines "let value = $sum" "echo level${index}_$node = \$&value"
        }

        # the pair's output one code edge before the decision, both ways
        foreach {side value} [list low [expr {-$before}] high $before] {
            lappend lines "alter vdif dc = $value" op "echo level${index}_out_$side = \$&v(out)" \
                "echo level${index}_cs_$side = \$&v(cs)" "echo level${index}_ref_$side = \$&v(ref)"
        }
        lappend lines "alter vdif dc = 0"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# printed operating point of every level, as one dict per level
proc mapgm::comparator::Points {text count} {
    if {[catch {mapgm::ngspice::figures $text} figures]} {
        Refuse RUN output $figures
    }
    set names {rd ref rs cs d1 out readout_gm readout_gmbs readout_id replica_gm
               replica_gmbs replica_id pair_gm pair_id select_gm select_gmbs select_gds
               refs_c out_c o2_c out_g rd_c kick_c miller_c gate_gm gate_id out_low out_high
               cs_low cs_high ref_low ref_high}
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        set point {}
        foreach name $names {
            set values {}
            foreach {key value} $figures {
                if {$key eq "level${index}_$name"} {
                    lappend values $value
                }
            }
            if {[llength $values] != 1} {
                Refuse RUN level${index}_$name "the operating point prints\
                    level${index}_$name [llength $values] times, not once"
            }
            dict set point $name [lindex $values 0]
        }
        foreach name {readout_id replica_id pair_id readout_gm replica_gm pair_gm refs_c out_c o2_c out_g rd_c kick_c miller_c gate_gm gate_id} {
            if {[dict get $point $name] <= 0} {
                Refuse RUN $name "the operating point gives $name = [dict get $point $name]"
            }
        }
        lappend points $point
    }
    return $points
}

# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

# Sizes of the front end from the design inputs and a pair width. Every
# size is on the grid and none is under its device's minimum.
proc mapgm::comparator::Sizes {design pairWidth tailUnits} {
    variable fixed

    set sizes {}
    foreach name $fixed {
        dict set sizes $name [Fixed $design $name]
    }
    foreach name {rep_ratio rsink_m cmp_load_m cmp_well} {
        dict set sizes $name [Input $design $name]
    }
    foreach name {cmp_pair_l cmp_load_w cmp_load_l cmp_tail_w cmp_tail_l rsink_w rsink_l} {
        dict set sizes $name [round [Input $design $name]]
    }
    dict set sizes cmp_pair_w [round $pairWidth]
    if {![string is integer -strict [dict get $sizes rd_m]]} {
        Refuse INPUT rd_m "fixed size rd_m is \"[dict get $sizes rd_m]\", not a whole number"
    }

    # replica, rep_ratio times the readout chain
    set ratio [dict get $sizes rep_ratio]
    dict set sizes rep_w       [dict get $sizes rd_w]
    dict set sizes rep_l       [dict get $sizes rd_l]
    dict set sizes rep_m       [expr {$ratio * [dict get $sizes rd_m]}]
    dict set sizes rep_sel_w   [dict get $sizes sel_w]
    dict set sizes rep_sel_l   [dict get $sizes sel_l]
    dict set sizes rep_sel_m   $ratio
    dict set sizes rep_sink_m  [expr {$ratio * [dict get $sizes rsink_m]}]

    # tail and gain load, units of the PB diode
    # The gain stage's nfet is one unit of the load, so it trips where the
    # pair balances when its load carries a unit's share of the tail.
    set pairs [expr {2 * [dict get $sizes cmp_load_m]}]
    if {![string is integer -strict $tailUnits] || $tailUnits < $pairs || $tailUnits % $pairs} {
        Refuse INPUT cmp_tail_m "the tail of $tailUnits units is no multiple of the\
            $pairs load units of both sides"
    }
    dict set sizes cmp_tail_m $tailUnits
    dict set sizes gain_p_m   [expr {$tailUnits / $pairs}]

    foreach {device name width length} {
        nfet_01v8     readout  rd_w       rd_l
        nfet_01v8     select   sel_w      sel_l
        nfet_01v8     sink     rsink_w    rsink_l
        nfet_01v8     load     cmp_load_w cmp_load_l
        pfet_01v8     tail     cmp_tail_w cmp_tail_l
        pfet_01v8_lvt pair     cmp_pair_w cmp_pair_l
    } {
        check $device $name [dict get $sizes $width] [dict get $sizes $length]
    }
    Units $design $sizes
    return $sizes
}

# The kit bins its models in width, so a mirror or a pair matched in
# current density holds its ratio only when both sides are units of one
# device. A unit of another size than its reference is refused.
proc mapgm::comparator::Units {design sizes} {
    foreach {name unit reference} {
        "comparator tail" {cmp_tail_w cmp_tail_l} {ptat_pb_w cmp_tail_l}
        "gain stage load" {gain_p_w gain_p_l}     {ptat_pb_w cmp_tail_l}
        "comparator load" {cmp_load_w cmp_load_l} {gain_n_w gain_n_l}
    } {
        set values {}
        foreach size [concat $unit $reference] {
            lappend values [expr {[dict exists $sizes $size] ? [dict get $sizes $size] : [Fixed $design $size]}]
        }
        lassign $values width length referenceWidth referenceLength
        if {$width != $referenceWidth || $length != $referenceLength} {
            Refuse UNIT $name [format "the %s's unit is %g / %g um and its reference (%s)\
                %g / %g um: a mirror is drawn from units of one size" $name $width $length \
                [join $reference {, }] $referenceWidth $referenceLength]
        }
    }
}

# Offset terms, headroom and decision times of one set of sizes at every
# corner and level, on the bias currents of each corner.
proc mapgm::comparator::evaluate {sizes design limits currents} {
    variable runs

    set levels [Input $design cmp_levels]
    set count  [Input $design cmp_margin_ut]
    set overdrive [Input $design cmp_overdrive]
    set step   [Input $design cmp_step]
    set corners [Corners $limits]

    # runs
    set jobs {}
    dict for {name corner} $corners {
        if {![dict exists $currents $name]} {
            Refuse RUN bias "the bias currents have no corner $name"
        }
        lappend jobs [list $name [Deck $sizes $corner $name $levels [dict get $currents $name] \
            [expr {$step - $overdrive}]] \
            [file join $runs op-$name]]
    }
    if {[catch {mapgm::ngspice::batch $jobs} outputs]} {
        Refuse RUN batch $outputs
    }

    # mismatch of each device
    dict with sizes {}
    set nfetFit [Fit nfet_01v8]
    set lvtFit  [Fit pfet_01v8_lvt]
    set sigma [dict create \
        readout        [Sigma $nfetFit $rd_w $rd_l $rd_m] \
        replica        [Sigma $nfetFit $rep_w $rep_l $rep_m] \
        readout_sink   [Sigma $nfetFit $rsink_w $rsink_l $rsink_m] \
        replica_sink   [Sigma $nfetFit $rsink_w $rsink_l $rep_sink_m] \
        pair           [Sigma $lvtFit $cmp_pair_w $cmp_pair_l] \
        load           [Sigma $nfetFit $cmp_load_w $cmp_load_l $cmp_load_m] \
        select         [Sigma $nfetFit $sel_w $sel_l] \
        replica_select [Sigma $nfetFit $rep_sel_w $rep_sel_l $rep_sel_m]]
    set points {}
    set headroom {}
    dict for {name corner} $corners {
        set temp [dict get $corner temp]
        set vdd  [dict get $corner vdd]
        set pb   [dict get $currents $name pb]
        set tail [expr {$cmp_tail_m * $pb}]
        set half [expr {$tail / 2.0}]
        set readoutCurrent [expr {$rsink_m * [dict get $currents $name unit]}]
        set replicaCurrent [expr {$rep_sink_m * [dict get $currents $name unit]}]
        set nTable   [Table nfet_01v8 $name]
        set pTable   [Table pfet_01v8 $name]
        set lvtTable [Table pfet_01v8_lvt $name]

        # saturated gm/ID of the devices without body bias, from the tables
        set sinkGmid [Gmid $nTable $rsink_w $rsink_m $rsink_l $readoutCurrent]
        set loadGmid [Gmid $nTable $cmp_load_w $cmp_load_m $cmp_load_l $half]
        set tailGmid [Gmid $pTable $cmp_tail_w $cmp_tail_m $cmp_tail_l $tail]
        set loadGate [Diode $nTable $cmp_load_w $cmp_load_m $cmp_load_l $half]
        set peaks [dict create \
            sink [Peak $nTable $rsink_w $rsink_l] \
            tail [Peak $pTable $cmp_tail_w $cmp_tail_l] \
            pair [Peak $lvtTable $cmp_pair_w $cmp_pair_l]]

        set index 0
        foreach point [Points [dict get $outputs $name] [llength $levels]] {
            set level [lindex $levels $index]
            incr index
            dict with point {}

            # followers and pair carry body bias, so their gm/ID is the run's
            set readoutGmid [expr {$readout_gm / $readout_id}]
            set replicaGmid [expr {$replica_gm / $replica_id}]
            set pairGmid    [expr {$pair_gm / $pair_id}]
            set gain        [expr {$readout_gm / ($readout_gm + $readout_gmbs)}]

            set values [dict create \
                readout      [refer follower [dict get $sigma readout]] \
                replica      [refer follower [dict get $sigma replica]] \
                readout_sink [refer sink [dict get $sigma readout_sink] $sinkGmid $readoutGmid] \
                replica_sink [refer sink [dict get $sigma replica_sink] $sinkGmid $replicaGmid] \
                pair         [refer pair [dict get $sigma pair] $gain] \
                load         [refer load [dict get $sigma load] $loadGmid $pairGmid $gain]]
            # select switches, outside the budget's terms
            set fraction [expr {$select_gm / ($select_gm + $select_gmbs + $select_gds)}]
            set switches [dict create \
                readout_select [refer switch [dict get $sigma select] $fraction $gain] \
                replica_select [refer switch [dict get $sigma replica_select] $fraction $gain]]

            # decision after a code edge, both ways
            set delay [decision [dict create tail $tail gain_load [expr {$gain_p_m * $pb}] \
                sink $replicaCurrent vdd $vdd follower [expr {$replica_gm / ($replica_gm + $replica_gmbs)}] \
                follower_g [expr {$replica_gm + $replica_gmbs}] pair_gmid $pairGmid \
                refs_c $refs_c out_c $out_c o2_c $o2_c out_g $out_g gate_gmid [expr {$gate_gm / $gate_id}] \
                balance $out low $out_low high $out_high rd_c $rd_c kick_c $kick_c miller_c $miller_c \
                readout_g [expr {$readout_gm + $readout_gmbs}] \
                source_follows [expr {($cs_high - $cs_low) / ($ref_high - $ref_low)}]] $overdrive $step]

            dict set points $name $level [dict create \
                terms $values total [budget $values] gain $gain rd $rd delay $delay \
                gmid [dict create readout $readoutGmid replica $replicaGmid pair $pairGmid \
                    load $loadGmid sink $sinkGmid tail $tailGmid] \
                select_fraction $fraction select_terms $switches \
                total_with_select [budget [dict merge $values $switches]] \
                shift_mv [expr {1e3 * ($ref - $rd)}] \
                load_gate [dict create run $d1 table $loadGate]]

            # headroom at balance, from the higher of the run's and the table's load gate
            set loadTop [expr {max($d1, $loadGate)}]
            set entries [dict create \
                pair         [list [expr {$cs - $loadTop}] [required $pairGmid [dict get $peaks pair] $temp $count]] \
                tail         [list [expr {$vdd - $cs}] [required $tailGmid [dict get $peaks tail] $temp $count]] \
                readout_sink [list $rd [required $sinkGmid [dict get $peaks sink] $temp $count]] \
                replica_sink [list $ref [required $sinkGmid [dict get $peaks sink] $temp $count]]]
            dict for {device entry} $entries {
                dict set headroom $name $level $device [margin {*}$entry]
            }
        }
    }
    return [dict create points $points headroom $headroom sigma $sigma]
}

# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

# Decision time after a code edge that ends the given overdrive past the
# trip, up and down, integrated in small steps from the operating points
# one code before the edge. The replica output settles on the new code
# as a follower in weak inversion does, its current growing
# exponentially with the distance below its final level and never
# falling under nothing, so that it falls at most at its sink current.
# The pair's output is one node, charged by the pair's current
# difference I tanh(v gm/ID / 2) and held towards its balance by the
# output conductance of pair and load. RD is the cell's follower output:
# the pair's common source, which follows the replica output, and the
# pair's output both move it through the RD device's gate capacitances
# until the cell's follower pulls it back. The gain stage's nfet draws
# its load's current times exp(gm/ID of its overdrive), and the decision
# is O2 crossing half the supply.
proc mapgm::comparator::decision {point overdrive step} {
    variable slices

    foreach key {tail gain_load sink vdd follower follower_g pair_gmid refs_c out_c o2_c
                 out_g gate_gmid balance low high rd_c kick_c miller_c readout_g source_follows} {
        if {![dict exists $point $key]} {
            Refuse DELAY $key "the delay rule has no $key"
        }
        set value [dict get $point $key]
        if {![mapgm::ngspice::Finite $value] || $value <= 0} {
            Refuse DELAY $key "the delay rule's $key is \"$value\", not a positive number"
        }
        set $key $value
    }
    foreach {name value} [list overdrive $overdrive step $step] {
        if {![mapgm::ngspice::Finite $value] || $value <= 0} {
            Refuse DELAY $name "the delay rule's $name is \"$value\", not a positive number"
        }
    }
    if {$overdrive >= $step} {
        Refuse DELAY overdrive "an overdrive of $overdrive V is not under the code step of $step V"
    }
    if {!($low < $balance && $balance < $high)} {
        Refuse DELAY balance "the pair's output stands at $low and $high V one code before\
            the decisions, which do not lie either side of its balance at $balance V"
    }

    set tau    [expr {$refs_c / $follower_g}]
    set factor [expr {$follower_g / $sink}]
    set final  [expr {$tail * tanh($pair_gmid * $follower * $overdrive / 2.0)}]
    set results {}
    foreach direction {up down} sign {1 -1} {
        set output [expr {$direction eq "up" ? $low : $high}]
        set gate   [expr {$direction eq "up" ? $vdd : 0.0}]
        set span [expr {$tau * log($step / $overdrive) + $follower * $step / ($sink / $refs_c) \
            + $out_c * abs($balance - $output) / $final + $o2_c * $vdd / 2.0 / $gain_load}]
        set dt [expr {min($span / $slices, $tau / 20.0, $rd_c / $readout_g / 20.0)}]
        set time 0.0
        set left [expr {-$sign * $follower * $step}]
        set kick 0.0
        while {$sign * ($gate - $vdd / 2.0) > 0} {
            if {$time >= 20 * $span} {
                Refuse DELAY $direction [format "no decision %s within %.3g s" $direction [expr {20 * $span}]]
            }
            set input [expr {$sign * $follower * $overdrive + $left - $kick}]
            set current [expr {$tail * tanh($pair_gmid * $input / 2.0) - $out_g * ($output - $balance)}]
            set rise [expr {$dt * $current / ($out_c + $miller_c)}]
            set output [expr {$output + $rise}]
            set moved [expr {$dt * $sink / $refs_c * (exp(-$left * $factor) - 1.0)}]
            set left [expr {$left + $moved}]
            set kick [expr {$kick + ($kick_c * $source_follows * $moved + $miller_c * $rise \
                - $dt * $readout_g * $kick) / $rd_c}]
            set drawn [expr {$gain_load * exp(min($gate_gmid * ($output - $balance), 50.0))}]
            set gate [expr {min(max($gate + $dt * ($gain_load - $drawn) / $o2_c, 0.0), $vdd)}]
            set time [expr {$time + $dt}]
        }
        dict set results $direction $time
    }
    return $results
}

# gate voltage of a diode-connected device, VDS = VGS
proc mapgm::comparator::Diode {table width count length current} {
    variable saturated
    set gate [Gate $table $width $count $length $current $saturated]
    for {set step 0} {$step < 4} {incr step} {
        set gate [Gate $table $width $count $length $current $gate]
    }
    return $gate
}

proc mapgm::comparator::Corners {limits} {
    if {[catch {mapgm::ngspice::corners $limits} corners]} {
        Refuse LIMITS $limits $corners
    }
    if {![dict exists $corners tt]} {
        Refuse LIMITS tt "$limits has no tt corner for the offset prediction"
    }
    return $corners
}

# Pair width that holds the budget at every corner and level, given the
# other terms there. A point whose other terms alone exceed the budget
# gives no width, and the widest allowed is returned with the point.
proc mapgm::comparator::solve {points budget coefficient length widest} {
    set area 0.0
    set short {}
    dict for {corner levels} $points {
        dict for {level point} $levels {
            set rest 0.0
            dict for {name value} [dict get $point terms] {
                if {$name ne "pair"} {
                    set rest [expr {$rest + $value * $value}]
                }
            }
            set room [expr {$budget * $budget - $rest}]
            if {$room <= 0} {
                lappend short [list $corner $level [expr {sqrt($rest)}]]
                continue
            }
            set pair [expr {sqrt(2.0) * $coefficient / [dict get $point gain]}]
            set area [expr {max($area, $pair * $pair / $room)}]
        }
    }
    if {[llength $short]} {
        return [list $widest $short]
    }
    set width [up [expr {$area / $length}]]
    if {$width > $widest} {
        return [list $widest {}]
    }
    return [list $width {}]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Sizes of the comparator front end, its offset budget and its headroom.
# The pair width is solved against the budget and the operating points
# are run again at each new width, a fixed number of rounds at most.
proc mapgm::comparator::size {design limits} {
    variable rounds
    variable tailSteps

    set budget [Input $design cmp_budget_mv]
    set length [round [Input $design cmp_pair_l]]
    set widest [round [Input $design cmp_pair_w_max]]
    set levels [Input $design cmp_levels]
    set aim    [Input $design cmp_delay_aim]
    foreach name {cmp_margin_ut cmp_well cmp_overdrive cmp_step} {
        Input $design $name
    }
    set pairs [expr {2 * [Input $design cmp_load_m]}]
    Sizes $design $widest $pairs
    set fit [Fit pfet_01v8_lvt]
    set corners [Corners $limits]
    set currents [Bias $design $corners]

    # the pair alone with the whole budget, as the first width
    set coefficient [dict get [coefficient $fit $widest $length] value]
    set width [up [expr {2.0 * ($coefficient / $budget) ** 2 / $length}]]
    set width [expr {min($width, $widest)}]
    set short {}

    # The tail grows by one unit of the gain load at a time, each unit a
    # tail share of both load sides, until the slowest decision at every
    # corner and level lies within the aim. The pair width is solved
    # against the budget for each tail.
    set history {}
    for {set step 1} {$step <= $tailSteps} {incr step} {
        set units [expr {$step * $pairs}]
        for {set round 1} {$round <= $rounds} {incr round} {
            set sizes [Sizes $design $width $units]
            set result [evaluate $sizes $design $limits $currents]
            set coefficient [dict get [coefficient $fit $width $length] value]
            lassign [solve [dict get $result points] $budget $coefficient $length $widest] next short
            if {$next <= $width || $width >= $widest} {
                break
            }
            set width $next
        }
        set slowest [slowest [dict get $result points]]
        lappend history [dict create tail_m $units pair_w $width \
            slowest_us [expr {1e6 * [dict get $slowest time]}] \
            corner [dict get $slowest corner] level [dict get $slowest level] \
            direction [dict get $slowest direction]]
        if {[dict get $slowest time] <= $aim} {
            break
        }
    }

    # worst point of the budget
    set worst ""
    dict for {corner byLevel} [dict get $result points] {
        dict for {level point} $byLevel {
            if {$worst eq "" || [dict get $point total] > [dict get $worst total]} {
                set worst [dict merge $point [dict create corner $corner level $level]]
            }
        }
    }
    set total [dict get $worst total]
    set offset [dict create \
        terms_mv   [dict get $worst terms] \
        total_mv   $total \
        dominant   [dominant [dict get $worst terms]] \
        corner     [dict get $worst corner] \
        level      [dict get $worst level] \
        budget_mv  $budget \
        pass       [expr {$total <= $budget}] \
        short      $short]

    # the select switches added, worst point
    set switched ""
    dict for {corner byLevel} [dict get $result points] {
        dict for {level point} $byLevel {
            if {$switched eq "" || [dict get $point total_with_select] > [dict get $switched total_mv]} {
                set switched [dict create corner $corner level $level \
                    terms_mv [dict get $point select_terms] \
                    fraction [dict get $point select_fraction] \
                    total_mv [dict get $point total_with_select]]
            }
        }
    }
    dict set switched pass [expr {[dict get $switched total_mv] <= $budget}]

    # pair and load alone at the comparator input, tt and the middle level
    set middle [lindex $levels [expr {[llength $levels] / 2}]]
    set typical [dict get $result points tt $middle]
    set pairInput [expr {sqrt(2.0) * [dict get $result sigma pair]}]
    set loadInput [expr {sqrt(2.0) * [dict get $result sigma load] \
        * [dict get $typical gmid load] / [dict get $typical gmid pair]}]
    set stage [expr {hypot($pairInput, $loadInput)}]

    # headroom verdict
    set passed 1
    dict for {corner byLevel} [dict get $result headroom] {
        dict for {level byDevice} $byLevel {
            dict for {device entry} $byDevice {
                set passed [expr {$passed && [dict get $entry pass]}]
            }
        }
    }

    # bias currents at tt, for the sizing file
    set unit [dict get $currents tt unit]
    dict set sizes cmp_tail    [expr {$units * [dict get $currents tt pb]}]
    dict set sizes rd_current  [expr {[dict get $sizes rsink_m] * $unit}]
    dict set sizes rep_current [expr {[dict get $sizes rep_sink_m] * $unit}]

    set delay [dict create slowest $slowest aim $aim history $history \
        pass [expr {[dict get $slowest time] <= $aim}] \
        overdrive [Input $design cmp_overdrive] currents $currents]
    dict set sizes cmp_mid_input [dict get $typical rd]
    return [dict merge $sizes [dict create \
        delay          $delay \
        offset         $offset \
        offset_points  [dict get $result points] \
        sigma_vt_mv    [dict get $result sigma] \
        stage_sigma_mv $stage \
        stage_terms_mv [dict create pair $pairInput load $loadInput] \
        headroom       [dict get $result headroom] \
        headroom_pass  $passed \
        select         $switched \
        rounds         $round \
        pass           [expr {$passed && $total <= $budget && [dict get $delay pass]}]]]
}

# slowest decision of all corners, levels and both directions
proc mapgm::comparator::slowest {points} {
    set worst [dict create time -1]
    dict for {corner byLevel} $points {
        dict for {level point} $byLevel {
            dict for {direction time} [dict get $point delay] {
                if {$time > [dict get $worst time]} {
                    set worst [dict create time $time corner $corner level $level direction $direction]
                }
            }
        }
    }
    if {[dict get $worst time] < 0} {
        Refuse DELAY points "no decision time was computed"
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Offset Monte Carlo
# ----------------------------------------------------------------------------

# Pair and load alone at tt with the kit's mismatch section, fed by an
# ideal tail at the middle input level. A controlled source moves the
# second input until both drains sit at one voltage, so the input
# difference is the offset of the sample. Every sample is drawn by a
# reset after one setseed.
proc mapgm::comparator::offset_deck {sizes seed count} {
    variable nfet
    variable lvt
    variable loop

    foreach name {cmp_pair_w cmp_pair_l cmp_load_w cmp_load_l cmp_load_m cmp_tail cmp_mid_input cmp_well} {
        if {![dict exists $sizes $name]} {
            Refuse INPUT $name "the sizes have no $name"
        }
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        Refuse MONTECARLO seed "a seed is a whole number from 1, not \"$seed\""
    }
    if {![string is integer -strict $count] || $count < 2} {
        Refuse MONTECARLO count "a Monte Carlo run needs at least 2 samples, not \"$count\""
    }
    dict with sizes {}
    check pfet_01v8_lvt pair $cmp_pair_w $cmp_pair_l
    check nfet_01v8 load $cmp_load_w $cmp_load_l
    set well [expr {$cmp_well eq "vdd" ? "vdd" : "cs"}]

    set lines [list "comparator offset: $count mismatch samples of pair and load at $cmp_mid_input V"]
    lappend lines {*}[mapgm::ngspice::header tt_mm 27]
    lappend lines \
        "vdd  vdd 0 1.8" \
        "vcm  cm  0 $cmp_mid_input" \
        "it   vdd cs $cmp_tail" \
        "xmp1 d1  cm  cs $well $lvt w=$cmp_pair_w l=$cmp_pair_l" \
        "xmp2 out inn cs $well $lvt w=$cmp_pair_w l=$cmp_pair_l" \
        "xmn1 d1  d1  0  0 $nfet w=$cmp_load_w l=$cmp_load_l m=$cmp_load_m mult=$cmp_load_m" \
        "xmn2 out d1  0  0 $nfet w=$cmp_load_w l=$cmp_load_l m=$cmp_load_m mult=$cmp_load_m" \
        "ebal inn cm  out d1 $loop" \
        .control "setseed $seed" reset "let k = 0" "while k < $count" \
        "  op" "  let offset = 1000 * (v(inn) - v(cm))" "  echo offset_mv = \$&offset" \
        "  reset" "  let k = k + 1" end .endc .end
    return [join $lines \n]
}

# Sigma and mean in mV of the printed offsets, which must number count.
# Samples that are all equal were never drawn, so they fail as well.
proc mapgm::comparator::offset_parse {text count} {
    if {![string is integer -strict $count] || $count < 2} {
        Refuse MONTECARLO count "a sigma needs at least 2 samples, not \"$count\""
    }
    if {[catch {mapgm::ngspice::figures $text} figures]} {
        Refuse MONTECARLO garbled $figures
    }
    set values {}
    foreach {name value} $figures {
        if {$name eq "offset_mv"} {
            lappend values $value
        }
    }
    if {[llength $values] != $count} {
        Refuse MONTECARLO count "the output holds [llength $values] offsets, expected $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    if {$squares == 0} {
        Refuse MONTECARLO spread "all $count offsets are equal, so no mismatch was drawn"
    }
    return [dict create sigma_mv [expr {sqrt($squares / ($count - 1))}] \
        mean_mv $mean count $count]
}

# runs the deck in its own folder and parses it
proc mapgm::comparator::offset_run {sizes seed count folder} {
    set deck [offset_deck $sizes $seed $count]
    if {[catch {mapgm::ngspice::run $deck $folder} text]} {
        Refuse RUN montecarlo $text
    }
    return [offset_parse $text $count]
}
