# ============================================================================
# hand.tcl  hand calculation of the pump step
# ============================================================================

namespace eval mapgm::hand {
    namespace export store pump step agree followers distance

    # cap_mim_m3_1 density, as the kit's device generator gives it
    variable mimArea      2.0
    variable mimPerimeter 0.19

    variable pulse 1e-3

    # kT/q at 27 C
    variable thermal 0.025852

    # source and master sizes of each path
    variable paths {
        down {w pump_n_w l pump_n_l m master_n_m mw master_n_w}
        up   {w pump_p_w l pump_p_l m master_p_m mw master_p_w}
    }
}

# drawn store capacitance in fF
proc mapgm::hand::store {sizes} {
    variable mimArea
    variable mimPerimeter

    set w [mapgm::sizes::get $sizes cap_w]
    set l [mapgm::sizes::get $sizes cap_l]
    return [expr {$w * $l * $mimArea + 2.0 * ($w + $l) * $mimPerimeter}]
}

# Pump current in A from the reference and the mirror's W/L ratio. The
# master is m units of its own width and length.
proc mapgm::hand::pump {sizes reference path} {
    variable paths

    if {![dict exists $paths $path]} {
        return -code error -errorcode [list MAPGM HAND PATH $path] \
            "unknown pump path $path: it is up or down"
    }
    set names [dict get $paths $path]
    set w [mapgm::sizes::get $sizes [dict get $names w]]
    set l [mapgm::sizes::get $sizes [dict get $names l]]
    set m [mapgm::sizes::get $sizes [dict get $names m]]
    set mw [mapgm::sizes::get $sizes [dict get $names mw]]
    set lm [mapgm::sizes::get $sizes master_l]
    return [expr {$reference * ($w / double($l)) / ($m * $mw / double($lm))}]
}

# step of one pulse in mV, positive for both paths
proc mapgm::hand::step {sizes reference path} {
    variable pulse

    set charge [expr {[pump $sizes $reference $path] * $pulse}]
    return [expr {$charge / ([store $sizes] * 1e-15) * 1e3}]
}

# A measured step agrees when it has the sign of the hand value and lies
# within the given fraction of it.
proc mapgm::hand::agree {measured expected tolerance} {
    if {![mapgm::ngspice::Finite $measured] || ![mapgm::ngspice::Finite $expected]} {
        return -code error -errorcode {MAPGM HAND VALUE} \
            "step $measured or hand value $expected is not a number"
    }
    if {$expected <= 0} {
        return -code error -errorcode {MAPGM HAND VALUE} \
            "hand value $expected mV is not positive"
    }
    set ratio [expr {$measured / $expected}]
    if {$ratio < 1.0 - $tolerance || $ratio > 1.0 + $tolerance} {
        return -code error -errorcode {MAPGM HAND DISAGREE} \
            [format "step %.3f mV is %.2f times the hand value %.3f mV, outside 1 +- %.2f" \
                $measured $ratio $expected $tolerance]
    }
    return $ratio
}

# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------

# Current of a follower of the sizing's width at a gate-source, drain-source
# and source-bulk voltage. Below 0.1 V of drain, where the tables end, the
# weak-inversion drain factor 1 - exp(-VDS/UT) scales the current at 0.45 V.
proc mapgm::hand::Follower {table sizes vgs vds vsb} {
    variable thermal

    if {$vgs <= 0} {
        return 0.0
    }
    set width [mapgm::sizes::get $sizes fol_w]
    set length [mapgm::sizes::get $sizes fol_l]
    if {$vds >= 0.1} {
        return [expr {$width * [mapgm::lut::lookup $table id_w $width $length $vgs $vds $vsb]}]
    }
    set factor [expr {1.0 - exp(-max(0.0, $vds) / $thermal)}]
    return [expr {$factor * $width * [mapgm::lut::lookup $table id_w $width $length $vgs 0.45 $vsb]}]
}

# root of a falling function of v between low and high
proc mapgm::hand::Root {function low high} {
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Outputs of the max and min followers at x and y, each sink unit carrying
# unit amperes: the parallel pair shares its sink, the series pair carries
# the min sink through both devices.
proc mapgm::hand::followers {table sizes unit x y vdd} {
    set sink [expr {[mapgm::sizes::get $sizes sink_max_m] * $unit}]
    set smax [Root [list apply {{table sizes x y vdd sink s} {
        expr {[mapgm::hand::Follower $table $sizes [expr {$x - $s}] [expr {$vdd - $s}] $s]
            + [mapgm::hand::Follower $table $sizes [expr {$y - $s}] [expr {$vdd - $s}] $s] - $sink}
    }} $table $sizes $x $y $vdd $sink] 0.0 [expr {max($x, $y)}]]

    set sink [expr {[mapgm::sizes::get $sizes sink_min_m] * $unit}]
    set middle [Root [list apply {{table sizes x vdd sink s} {
        expr {[mapgm::hand::Follower $table $sizes [expr {$x - $s}] [expr {$vdd - $s}] $s] - $sink}
    }} $table $sizes $x $vdd $sink] 0.0 $x]
    set smin [Root [list apply {{table sizes y middle sink s} {
        expr {[mapgm::hand::Follower $table $sizes [expr {$y - $s}] [expr {$middle - $s}] $s] - $sink}
    }} $table $sizes $y $middle $sink] 0.0 $middle]
    return [list $smax $smin]
}

# z = I(ZP) - I(ZN) of the pair at x and y for a tail current: each side
# takes tanh of gm/ID times half the gate difference, with gm/ID of the
# pair at balance, its source one VSG above the outputs and its n-well on
# VDD. vz is the row wires' potential.
proc mapgm::hand::distance {nfet pfet sizes unit tail x y vdd vz} {
    lassign [followers $nfet $sizes $unit $x $y $vdd] smax smin
    set level [expr {($smax + $smin) / 2.0}]
    set width [mapgm::sizes::get $sizes dpair_w]
    set length [mapgm::sizes::get $sizes dpair_l]
    set half [expr {$tail / 2.0}]
    set vsg [Root [list apply {{pfet width length half level vdd vz v} {
        expr {$half - $width * [mapgm::lut::lookup $pfet id_w $width $length $v \
            [expr {$level + $v - $vz}] [expr {$vdd - $level - $v}]]}
    }} $pfet $width $length $half $level $vdd $vz] 0.0 [expr {$vdd - $level}]]
    set gmid [mapgm::lut::lookup $pfet gm_id $width $length $vsg [expr {$level + $vsg - $vz}] \
        [expr {$vdd - $level - $vsg}]]
    return [expr {$tail * tanh($gmid * ($smax - $smin) / 2.0)}]
}
