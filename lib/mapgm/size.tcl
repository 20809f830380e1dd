# ============================================================================
# size.tcl  sizing solver of the template cell and column
# ============================================================================

namespace eval mapgm::size {
    namespace export design rows round width minimum master source pump spread \
        worst solve write

    variable repository [file dirname [file dirname $mapgm::home]]
    variable designFile [file join $repository spice lvq_design.tcl]
    variable limitsFile [file join $repository signoff lvq_column.limits.toml]

    variable grid 0.005
    variable minimum {
        nfet_01v8     {w 0.42 l 0.15}
        pfet_01v8     {w 0.42 l 0.15}
        pfet_01v8_lvt {w 0.42 l 0.35}
    }

    # design inputs the pump needs
    variable pumpKeys {iref pulse step_aim pump_n_l pump_p_l master_l
        pump_n_w_max pump_p_w_max gate_step asym_margin levels bench_levels
        cap_w cap_l}

    # the two pump paths
    variable paths {
        down {device nfet_01v8 width pump_n_w length pump_n_l units master_n_m widest pump_n_w_max}
        up   {device pfet_01v8 width pump_p_w length pump_p_l units master_p_m widest pump_p_w_max}
    }

    # comparator sizes written to the sizing file
    variable comparatorSizes {cmp_pair_w cmp_pair_l cmp_load_w cmp_load_l cmp_load_m
        cmp_tail_w cmp_tail_l cmp_tail_m gain_p_m cmp_tail rep_w rep_l rep_m rep_sel_w rep_sel_l
        rep_sel_m rsink_w rsink_l rsink_m rep_sink_m rd_current rep_current}

    # Boltzmann constant over the electron charge, V/K
    variable thermal 8.617333e-5
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# design inputs, a dict file with comment lines
proc mapgm::size::design {{path ""}} {
    variable designFile

    if {$path eq ""} {
        set path $designFile
    }
    set lines [mapgm::lines $path "design inputs" {MAPGM SIZE DESIGN}]
    set text [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        return -code error -errorcode [list MAPGM SIZE DESIGN $path] \
            "design inputs $path are not a Tcl dict"
    }
    return $text
}

# one design input by name
proc mapgm::size::Input {design name} {
    if {![dict exists $design $name]} {
        return -code error -errorcode [list MAPGM SIZE INPUT $name] \
            "the design inputs have no $name"
    }
    set value [dict get $design $name]
    foreach item $value {
        if {![mapgm::ngspice::Finite $item]} {
            return -code error -errorcode [list MAPGM SIZE INPUT $name] \
                "design input $name is \"$value\", not a number or a list of numbers"
        }
    }
    return $value
}

# [[spec]] rows of a limits file, name -> {key value ...}
proc mapgm::size::rows {path} {
    set found {}
    foreach entry [mapgm::ngspice::entries $path spec] {
        if {![dict exists $entry name]} {
            return -code error -errorcode [list MAPGM SIZE SPEC $path] \
                "$path: a \[\[spec\]\] row has no name"
        }
        dict set found [dict get $entry name] $entry
    }
    return $found
}

# a bound of a named row, refused by name when the row or bound is missing
proc mapgm::size::bound {rows name key} {
    if {![dict exists $rows $name]} {
        return -code error -errorcode [list MAPGM SIZE SPEC $name] \
            "the specification has no row $name"
    }
    if {![dict exists $rows $name $key]} {
        return -code error -errorcode [list MAPGM SIZE SPEC $name $key] \
            "specification row $name has no $key"
    }
    set value [dict get $rows $name $key]
    if {![mapgm::ngspice::Finite $value]} {
        return -code error -errorcode [list MAPGM SIZE SPEC $name $key] \
            "specification row $name has $key \"$value\", not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# nearest point of the manufacturing grid
proc mapgm::size::round {value} {
    variable grid
    return [format %.3f [expr {$grid * round($value / $grid)}]]
}

# Transistor widths take every other grid point, the 0.01 um step in which
# the kit's device generators draw them, so that a drawn device has the
# width of the schematic and its half width lies on the grid.
proc mapgm::size::width {value} {
    variable grid
    return [format %.3f [expr {2.0 * $grid * round($value / (2.0 * $grid))}]]
}

# a size under the device's minimum is refused, never raised to it
proc mapgm::size::minimum {device name w l} {
    variable minimum

    mapgm::kit::model $device
    foreach key {w l} {
        set least [dict get $minimum $device $key]
        if {[set $key] < $least} {
            return -code error -errorcode [list MAPGM SIZE MINIMUM $name] \
                "$name of $device has [string toupper $key] [set $key] um, under the\
                 device's minimum of $least um"
        }
    }
}

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

# Gate voltage of a diode-connected master of count units, each of width
# W, at current I. ID/W rises with VGS everywhere in the tables, so
# bisection holds.
proc mapgm::size::master {table width count length current {bulk 0}} {
    set low 0.1
    set high [lindex [dict get $table vgs] end]
    if {[Current $table $width $count $length $low $low $bulk] > $current} {
        return -code error -errorcode {MAPGM SIZE MASTER LOW} \
            "[Where $table]: a master of $count units of W $width um already carries\
             more than [format %.3g $current] A at the table's lowest diode voltage"
    }
    if {[Current $table $width $count $length $high $high $bulk] < $current} {
        return -code error -errorcode {MAPGM SIZE MASTER} \
            "[Where $table]: a master of $count units of W $width um cannot carry\
             [format %.3g $current] A"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Current $table $width $count $length $middle $middle $bulk] > $current} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# current of count units of one width
proc mapgm::size::Current {table width count length vgs vds {bulk 0}} {
    return [expr {$count * $width * [mapgm::lut::lookup $table id_w $width $length $vgs $vds $bulk]}]
}

proc mapgm::size::Where {table} {
    return "[dict get $table device] at [dict get $table corner]"
}

# Drain-source voltage of a pump source at level y. The down path's
# source and master sit on the down rail at a seventh of the supply.
proc mapgm::size::Drain {path vdd y} {
    if {$path eq "down"} {
        return [expr {$y - [Bulk $path $vdd]}]
    }
    return [expr {$vdd - $y}]
}

# source-bulk voltage of a path's source and master
proc mapgm::size::Bulk {path vdd} {
    return [expr {$path eq "down" ? $vdd / 7.0 : 0.0}]
}

# source current of one path at one corner and level
proc mapgm::size::source {table pump path vdd y iref masterLength} {
    set width  [dict get $pump width]
    set units  [dict get $pump units]
    set length [dict get $pump length]
    set bulk [Bulk $path $vdd]
    set gate [master $table $width $units $masterLength $iref $bulk]
    return [Current $table $width 1 $length $gate [Drain $path $vdd $y] $bulk]
}

# ----------------------------------------------------------------------------
# Asymmetry
# ----------------------------------------------------------------------------

# Current of a source at level y over its current at 1.0 V, from the
# integral of gds/ID over its drain voltage.
proc mapgm::size::Ratio {table width length gate path vdd y} {
    set from [Drain $path $vdd 1.0]
    set to   [Drain $path $vdd $y]
    set steps 20
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set drain [expr {$from + ($k + 0.5) * ($to - $from) / $steps}]
        set sum [expr {$sum + [mapgm::lut::lookup $table gds_id $width $length $gate $drain \
            [Bulk $path $vdd]]}]
    }
    return [expr {exp($sum * ($to - $from) / $steps)}]
}

# Systematic asymmetry at each level in percent, and the sigma of the
# asymmetry from mismatch in percent. Up and down carry equal currents at
# 1.0 V. A master's VT moves its gate, so both terms of a path go through
# the source's own gm/ID.
proc mapgm::size::spread {table fits pumps gates levels masterLength vdd} {
    set systematic {}
    foreach y $levels {
        set up   [Ratio [dict get $table up] [dict get $pumps up width] [dict get $pumps up length] \
            [dict get $gates up] up $vdd $y]
        set down [Ratio [dict get $table down] [dict get $pumps down width] [dict get $pumps down length] \
            [dict get $gates down] down $vdd $y]
        lappend systematic [expr {200.0 * ($up - $down) / ($up + $down)}]
    }

    set variance 0.0
    foreach path {up down} {
        set pump [dict get $pumps $path]
        set width [dict get $pump width]
        set gmid [mapgm::lut::lookup [dict get $table $path] gm_id $width [dict get $pump length] \
            [dict get $gates $path] [Drain $path $vdd 1.0] [Bulk $path $vdd]]
        set fit [dict get $fits $path]
        set source [mapgm::pelgrom::sigma $fit $width [dict get $pump length]]
        set mirror [mapgm::pelgrom::sigma $fit [expr {$width * [dict get $pump units]}] $masterLength]
        set sigma [expr {0.1 * $gmid * hypot($source, $mirror)}]
        dict set pumps $path gm_id $gmid
        dict set pumps $path sigma_pct $sigma
        set variance [expr {$variance + $sigma ** 2}]
    }
    return [list $systematic [expr {sqrt($variance)}] $pumps]
}

# Expected worst of count samples of max over levels of |s + X|, with X
# normal of the given sigma: the integral of 1 - F(t)^count over t.
proc mapgm::size::worst {systematic sigma count} {
    if {$sigma <= 0 || $count < 1} {
        return -code error -errorcode {MAPGM SIZE WORST} \
            "the expected worst needs a positive sigma and count, not $sigma and $count"
    }
    set high [tcl::mathfunc::max {*}$systematic]
    set low  [tcl::mathfunc::min {*}$systematic]
    set top [expr {max(abs($high), abs($low)) + 10.0 * $sigma}]
    set steps 4000
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {($k + 0.5) * $top / $steps}]
        set inside [expr {[Normal [expr {($t - $high) / $sigma}]] - [Normal [expr {(-$t - $low) / $sigma}]]}]
        set inside [expr {max(0.0, $inside)}]
        set sum [expr {$sum + 1.0 - $inside ** $count}]
    }
    return [expr {$sum * $top / $steps}]
}

# normal distribution, from erfc of Numerical Recipes (good to 1.2e-7)
proc mapgm::size::Normal {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set tail [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? 1.0 - 0.5 * $tail : 0.5 * $tail}]
}

# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

# Sizes one path for a gate voltage. The kit bins its models in width,
# and a narrow source in weak inversion carries more than its share, so
# the current of one source is not proportional to its width: between
# 0.56 and 2 um a pfet_01v8 of L 16 um carries less as it widens. Every
# width on the 0.01 um step from the device's minimum to the stack's
# widest is therefore read at its own width, and each width where the
# current crosses the target at 1.0 V gives one candidate. Its master is
# units of the source's width, counted from the reference current at the
# same gate.
proc mapgm::size::path {table path gate target design} {
    variable paths
    variable minimum

    set names [dict get $paths $path]
    set device [dict get $names device]
    set length [Input $design [dict get $names length]]
    set masterLength [Input $design master_l]
    set iref [Input $design iref]
    set widest [Input $design [dict get $names widest]]
    set vdd 1.8

    set bulk [Bulk $path $vdd]
    set drain [Drain $path $vdd 1.0]
    set least [width [dict get $minimum $device w]]
    set widths {}
    set currents {}
    for {set step 0} {$least + $step * 0.01 <= $widest + 1e-9} {incr step} {
        set width [format %g [format %.2f [expr {$least + $step * 0.01}]]]
        lappend widths $width
        lappend currents [Current $table $width 1 $length $gate $drain $bulk]
    }

    set found {}
    foreach width [lrange $widths 0 end-1] next [lrange $widths 1 end] \
            current [lrange $currents 0 end-1] following [lrange $currents 1 end] {
        if {($current - $target) * ($following - $target) > 0} {
            continue
        }
        set chosen $next
        if {abs($current - $target) <= abs($following - $target)} {
            set chosen $width
        }
        if {$chosen in $found} {
            continue
        }
        lappend found $chosen
    }
    if {![llength $found]} {
        set low [tcl::mathfunc::min {*}$currents]
        set high [tcl::mathfunc::max {*}$currents]
        set code [expr {$target > $high ? "WIDE" : "NARROW"}]
        return -code error -errorcode [list MAPGM SIZE $code $path] [format \
            "no $path source from %g to %g um carries %.3g A at %.3f V of gate: %.3g to %.3g A" \
            $least $widest $target $gate $low $high]
    }

    set pumps {}
    foreach width $found {
        set unit [Current $table $width 1 $masterLength $gate $gate $bulk]
        set units [expr {max(1, int(round($iref / $unit)))}]
        lappend pumps [dict create width $width length $length units $units master $masterLength]
    }
    return $pumps
}

# A master's gate at ff_hot must stand 4 UT above its rail, or the
# master leaves weak inversion's exponential law and its copies no longer
# follow it.
proc mapgm::size::headroom {gate temp} {
    variable thermal
    return [expr {$gate >= 4.0 * $thermal * (273.15 + $temp)}]
}

# Of every pair of a down and an up candidate whose expected worst
# asymmetry (the command, given the pair) stays within allowed percent,
# the one of least master area. Returns {pumps area expected}, or "" when
# no pair holds.
proc mapgm::size::choose {candidates allowed expected} {
    set best ""
    foreach down [dict get $candidates down] {
        foreach up [dict get $candidates up] {
            set pumps [dict create down $down up $up]
            set worst [{*}$expected $pumps]
            if {$worst > $allowed} {
                continue
            }
            set area [Area $pumps]
            if {$best eq "" || $area < [dict get $best area]} {
                set best [dict create pumps $pumps area $area expected $worst]
            }
        }
    }
    return $best
}

# master area of a pair in um2, the units times their width and length
proc mapgm::size::Area {pumps} {
    set area 0.0
    foreach path {down up} {
        set pump [dict get $pumps $path]
        set area [expr {$area + [dict get $pump units] * [dict get $pump width] * [dict get $pump master]}]
    }
    return $area
}

# Chooses the gate voltages of both paths. Of the pairs that meet the
# asymmetry margin, keep the master's gate 4 UT from its rail at ff_hot
# and fit the stacks, the one with the least master area is taken, since
# a lower gate widens the source and grows the master as 1 over ID/W.
proc mapgm::size::pump {tables hot fits design rows capacitance} {
    set target [expr {[Input $design step_aim] * $capacitance / [Input $design pulse]}]
    set masterLength [Input $design master_l]
    set iref [Input $design iref]
    set levels [Input $design levels]
    set limit [bound $rows step_asymmetry max]
    set count [bound $rows step_asymmetry samples]
    set allowed [expr {[Input $design asym_margin] * $limit}]
    set step [Input $design gate_step]

    set candidates {}
    foreach path {down up} {
        set table [dict get $tables $path]
        set found {}
        for {set k 0} {0.1 + $k * $step < 1.2} {incr k} {
            set gate [expr {0.1 + $k * $step}]
            if {[catch {path $table $path $gate $target $design} pumps options]} {
                if {[lindex [dict get $options -errorcode] 2] in {NARROW WIDE}} {
                    continue
                }
                return -options $options $pumps
            }
            foreach pump $pumps {
                # a master whose gate lies under the table at ff_hot has no headroom
                if {[catch {master [dict get $hot table $path] [dict get $pump width] \
                        [dict get $pump units] $masterLength $iref [Bulk $path [dict get $hot vdd]]} \
                        hotGate options]} {
                    if {[dict get $options -errorcode] eq {MAPGM SIZE MASTER LOW}} {
                        continue
                    }
                    return -options $options $hotGate
                }
                if {![headroom $hotGate [dict get $hot temp]]} {
                    continue
                }
                dict set pump gate $gate
                dict set pump hot_gate $hotGate
                lappend found $pump
            }
        }
        if {![llength $found]} {
            return -code error -errorcode [list MAPGM SIZE PUMP $path] \
                "no gate voltage gives the $path source a width within the stack and its\
                 master 4 UT of gate at ff_hot"
        }
        dict set candidates $path $found
    }

    set best [choose $candidates $allowed [list apply {{tables fits levels masterLength count pumps} {
        set gates [dict create down [dict get $pumps down gate] up [dict get $pumps up gate]]
        lassign [mapgm::size::spread $tables $fits $pumps $gates $levels $masterLength 1.8] systematic sigma
        return [mapgm::size::worst $systematic $sigma $count]
    }} $tables $fits $levels $masterLength $count]]
    if {$best eq ""} {
        return -code error -errorcode {MAPGM SIZE ASYMMETRY} \
            "no pump sizes keep the expected worst of $count samples within\
             [format %.1f $allowed] % (the margin of the $limit % limit)"
    }
    set pumps [dict get $best pumps]
    set gates [dict create down [dict get $pumps down gate] up [dict get $pumps up gate]]
    lassign [spread $tables $fits $pumps $gates $levels $masterLength 1.8] systematic sigma pumps
    return [dict create pumps $pumps target $target master_area [dict get $best area] \
        systematic $systematic sigma_pct $sigma \
        worst_pct [worst $systematic $sigma $count] allowed_pct $allowed]
}

# Predicted up and down steps in mV at one corner: the source current from
# the tables, less what the blocked path leaks against it during the
# strobe (a dict direction -> level -> A, positive into y, interpolated
# over the level).
proc mapgm::size::steps {tables pumps corner capacitance levels design leaks} {
    set iref [Input $design iref]
    set pulse [Input $design pulse]
    set masterLength [Input $design master_l]
    set vdd [dict get $corner vdd]
    set found {}
    foreach y $levels {
        foreach path {up down} {
            set current [source [dict get $tables $path] [dict get $pumps $path] \
                $path $vdd $y $iref $masterLength]
            set leak [Level [dict get $leaks $path] $y]
            set net [expr {$path eq "up" ? $current + $leak : $current - $leak}]
            dict set found $y $path [expr {1e3 * $net * $pulse / $capacitance}]
        }
    }
    return $found
}

# a value given at levels, linear between them and held past the ends
proc mapgm::size::Level {values y} {
    set levels [lsort -real [dict keys $values]]
    if {$y <= [lindex $levels 0]} {
        return [dict get $values [lindex $levels 0]]
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        if {$y <= $high} {
            set fraction [expr {($y - $low) / ($high - $low)}]
            return [expr {[dict get $values $low] + $fraction * ([dict get $values $high] - [dict get $values $low])}]
        }
    }
    return [dict get $values [lindex $levels end]]
}

# ----------------------------------------------------------------------------
# Store
# ----------------------------------------------------------------------------

# Worst hold leak at the hot corner, from an operating point of the cell
# with the given sizes, for each pair of drain extensions {n p} of the
# two sources on y.
proc mapgm::size::Leak {sizes corner folder pairs} {
    set jobs {}
    foreach pair $pairs {
        lassign $pair down up
        set path [file join $folder n${down}_p$up lvq_sizes.spice]
        Sizes $path [dict replace $sizes pump_n_ext $down pump_p_ext $up]
        lappend jobs [list $pair [mapgm::store::leak_deck $path $corner] [file dirname $path]]
    }
    set found {}
    dict for {pair text} [mapgm::ngspice::batch $jobs] {
        dict set found $pair [mapgm::store::leak $text]
    }
    return $found
}

# middle of a leak's span over the cases, and its half width
proc mapgm::size::Middle {leak} {
    set currents [dict values [dict get $leak currents]]
    set low [tcl::mathfunc::min {*}$currents]
    set high [tcl::mathfunc::max {*}$currents]
    return [list [expr {($low + $high) / 2.0}] [expr {($high - $low) / 2.0}]]
}

# The n+ drain of the down source on y leaks y down and the p+ drain of
# the up source leaks it up, both in proportion to their length. Starting
# from both at the least length, the one that opposes the net leak is
# lengthened until the leak is centred on zero; the polarity's part of the
# leak stays, and is the worst that remains.
proc mapgm::size::Balance {sizes corner folder longest {leak mapgm::size::Leak}} {
    set least [dict get $sizes end]
    set trial [expr {$least + 0.5}]
    set start [list $least $least]
    set base [dict get [{*}$leak $sizes $corner $folder [list $start]] $start]
    lassign [Middle $base] middle
    set index [expr {$middle < 0 ? 1 : 0}]
    set probe [lreplace $start $index $index $trial]
    lassign [Middle [dict get [{*}$leak $sizes $corner $folder [list $probe]] $probe]] moved
    if {$moved == $middle} {
        return -code error -errorcode {MAPGM SIZE LEAK} \
            "the hold leak does not move with the drain length of the sources on y"
    }
    set length [round [expr {$least + (0.0 - $middle) * ($trial - $least) / ($moved - $middle)}]]
    if {$length < $least} {
        set length $least
    }
    if {$length > $longest} {
        return -code error -errorcode {MAPGM SIZE LEAK} \
            "the hold leak needs a drain of $length um on y, longer than $longest um"
    }
    set balanced [lreplace $start $index $index $length]
    set found [dict get [{*}$leak $sizes $corner $folder [list $balanced]] $balanced]
    return [list {*}$balanced $found]
}

# blocked-path leak during the strobes at the given corners
proc mapgm::size::Strobes {sizes corners folder} {
    set sized [Sizes [file join $folder lvq_sizes.spice] $sizes]
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [list $name [mapgm::store::strobe_deck $sized $corner] [file join $folder $name]]
    }
    return [dict map {name text} [mapgm::ngspice::batch $jobs] {mapgm::store::strobe $text}]
}

# the store rounds in one line each
proc mapgm::size::Rounds {history} {
    return [join [lmap entry $history {
        if {![dict exists $entry ratio]} {
            format "round %d: side %s um, gates measured at %.0f fF" \
                [dict get $entry round] [dict get $entry side] [expr {1e15 * [dict get $entry extra]}]
        } else {
            format "round %d: side %s um, gates %.0f fF, leak %.3f pA, step %.2f mV, ratio %.2f" \
                [dict get $entry round] [dict get $entry side] [expr {1e15 * [dict get $entry extra]}] \
                [expr {1e12 * [dict get $entry leak]}] [dict get $entry step_mv] [dict get $entry ratio]
        }
    }] "; "]
}

# Sizing file and copies of the cells in a folder, so that the cells find
# the given sizes where ngspice looks first for the file they include.
# Returns the copied netlists.
proc mapgm::size::Copies {sizes comparator folder} {
    variable repository

    file delete -force $folder
    file mkdir $folder
    Whole [file join $folder lvq_sizes.spice] $sizes $comparator
    set netlists {}
    foreach cell {lvq_cell lvq_pumpbias lvq_learn} {
        file copy [file join $repository spice $cell.spice] $folder
        lappend netlists [file join $folder $cell.spice]
    }
    return $netlists
}

# Up and down steps at 1.0 V in the step bench at tt, on the schematic
# with the given sizes, and the store as the step sees it from the store
# bench, run beside it.
proc mapgm::size::Bench {sizes comparator corner folder} {
    variable repository

    set netlists [Copies $sizes $comparator [file join $folder sizes]]
    set jobs {}
    foreach bench {step store} {
        lappend jobs [list $bench \
            [mapgm::ngspice::deck [file join $repository benches $bench.sp] $corner $netlists] \
            [file join $folder $bench]]
    }
    set outputs [mapgm::ngspice::batch $jobs]
    return [list [mapgm::ngspice::figures [dict get $outputs step]] \
        [mapgm::store::injected [dict get $outputs store]]]
}

# The tables give the mirror's DC current. The step also takes charge from
# the switches' edges, which lifted the up step over the down step by some
# 7 % at tt, so the up master's units are set from the step bench until
# both steps at 1.0 V agree within a percent. Returns the sizes, both
# steps of the last round, the round count and the store of that round.
proc mapgm::size::Centre {sizes comparator corner folder levels {bench mapgm::size::Bench}} {
    for {set round 1} {$round <= 4} {incr round} {
        lassign [{*}$bench $sizes $comparator $corner [file join $folder round$round]] figures store
        set steps [mapgm::predict::steps $figures $levels]
        set up [dict get $steps 1.0 up]
        set down [dict get $steps 1.0 down]
        if {$up <= 0 || $down <= 0} {
            return -code error -errorcode {MAPGM SIZE CENTRE} \
                "the step bench gives up $up and down $down mV at 1.0 V, not two steps"
        }
        if {abs($up / $down - 1.0) <= 0.01} {
            return [list $sizes $up $down $round $store]
        }
        dict set sizes master_p_m [expr {int(round([dict get $sizes master_p_m] * $up / $down))}]
    }
    return -code error -errorcode {MAPGM SIZE CENTRE} \
        "up and down steps at 1.0 V still differ after four rounds: $up and $down mV"
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# the sizing file's parameters in groups
proc mapgm::size::Groups {} {
    return {
        store           {cap_w cap_l}
        "pump sources and masters"
                        {pump_n_w pump_n_l pump_n_ext pump_p_w pump_p_l pump_p_ext
                         master_l master_n_w master_n_m master_p_w master_p_m}
        "pump switches" {dsw_w dsw_l usw_w usw_l park_w park_l gap end}
        "down rail divider"
                        {div_l div_top_n}
        "distance followers, sinks and output pair"
                        {fol_w fol_l sink_w sink_l sink_max_m sink_min_m dtail_w dtail_l
                         dpair_w dpair_l dbias_m dtail_n}
        readout         {rd_w rd_m rd_l sel_w sel_l}
        "column switches, gain stage and logic"
                        {mux_w mux_l arm_w arm_l join_w join_l fref_m fref_p_w fref_p_l
                         gain_n_w gain_n_l gain_p_w gain_p_l logic_n_w logic_p_w logic_l}
        "PTAT bias of the column"
                        {ptat_p_w ptat_p_l ptat_p_m ptat_n_w ptat_n_l ptat_r_w ptat_r_l
                         ptat_q_m ptat_nb_m ptat_pb_m ptat_pb_w ptat_su_w ptat_su_l
                         ptat_sn_w ptat_sd_w ptat_sd_l}
    }
}

# a decimal without trailing zeros
proc mapgm::size::Trim {value} {
    if {[regexp {^-?[0-9]+\.[0-9]*$} $value]} {
        set value [string trimright [string trimright $value 0] .]
    }
    return $value
}

# SPICE sizing file of the given sizes
proc mapgm::size::Sizes {path sizes {groups ""} {header ""}} {
    if {$groups eq ""} {
        set groups [Groups]
    }
    set lines [list \
        "* [string repeat = 76]" \
        "* lvq_sizes.spice  device sizes of the template column" \
        "* [string repeat = 76]"]
    foreach line $header {
        lappend lines "* $line"
    }
    set used {}
    dict for {title names} $groups {
        lappend lines "" "* $title"
        if {$title eq "down rail divider"} {
            lappend lines "* The schematic writes out the top segments one by one, so LVS holds the" \
                "* count drawn from div_top_n to the netlist's six."
        }
        foreach name $names {
            if {![dict exists $sizes $name]} {
                return -code error -errorcode [list MAPGM SIZE OUTPUT $name] \
                    "the sizes have no $name for the sizing file"
            }
            lappend lines [format ".param %-10s = %s" $name [Trim [dict get $sizes $name]]]
            lappend used $name
        }
    }
    foreach name [dict keys $sizes] {
        if {$name ni $used} {
            return -code error -errorcode [list MAPGM SIZE OUTPUT $name] \
                "size $name belongs to no group of the sizing file"
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------

# Sizes the pump and the store, then the comparator, and returns every
# size with the figures behind it. The store is grown in steps of the
# grid's 0.1 um until it holds both its noise and its leak bound; the pump
# is sized again for each store, since its current follows the capacitance.
proc mapgm::size::solve {folder {designPath ""} {limitsPath ""}} {
    variable limitsFile

    if {$limitsPath eq ""} {
        set limitsPath $limitsFile
    }
    set design [design $designPath]
    set rows [rows $limitsPath]
    set corners [mapgm::ngspice::corners $limitsPath]
    foreach name {tt ff_hot} {
        if {![dict exists $corners $name]} {
            return -code error -errorcode [list MAPGM SIZE CORNER $name] \
                "the specification has no corner $name, which the sizing reads"
        }
    }

    set tables {}
    set fits {}
    dict for {name corner} $corners {
        dict set tables $name down [mapgm::lut::table nfet_01v8 $name]
        dict set tables $name up   [mapgm::lut::table pfet_01v8 $name]
    }
    foreach {path device} {down nfet_01v8 up pfet_01v8} {
        dict set fits $path [mapgm::pelgrom::read [Fit $device]]
    }
    set hot [dict merge [dict get $corners ff_hot] [dict create table [dict get $tables ff_hot]]]

    if {![dict exists $design fixed]} {
        return -code error -errorcode {MAPGM SIZE INPUT fixed} "the design inputs have no fixed sizes"
    }
    set sizes [dict get $design fixed]
    dict for {name value} $sizes {
        Input $sizes $name
    }
    dict set sizes cap_w [Input $design cap_w]
    dict set sizes cap_l [Input $design cap_l]
    dict set sizes master_l [Input $design master_l]
    set floor [mapgm::store::ktc_minimum [dict get $hot temp] [Input $design noise_sigma]]
    set widest [Input $design cap_max]
    set margin [Input $design leak_margin]
    set benchLevels [Input $design bench_levels]
    set levels [lsort -real -unique [concat [Input $design levels] $benchLevels]]

    # The step bench takes its bias from the column's learn circuit, whose
    # netlist reads the comparator's sizes too, so these come first.
    set comparator [mapgm::comparator::size $design $limitsPath]

    # Each round sizes the pump for the store as the step sees it, centres
    # the up master on the step bench, balances the drains on y and takes
    # the leak bound on those sizes, which are the ones written. The gates
    # on y add to the MiM. They start from a design input and are measured
    # by the store bench beside each centring, and a round whose measure
    # moved by more than a percent of the store is sized again. The store
    # then grows until it holds its noise and its leak bound, up to the
    # widest side that the cell's outline allows.
    set extra [Input $design store_gates]
    set history {}
    set settled 0
    for {set round 1} {$round <= 8} {incr round} {
        set side [dict get $sizes cap_w]
        set mim [mapgm::store::mim typ $side [dict get $sizes cap_l]]
        set capacitance [expr {$mim + $extra}]
        set pump [pump [dict get $tables tt] $hot $fits $design $rows $capacitance]
        foreach {path prefix} {down pump_n up pump_p} {
            dict set sizes ${prefix}_w [dict get $pump pumps $path width]
            dict set sizes ${prefix}_l [format %.3f [dict get $pump pumps $path length]]
        }
        dict set sizes master_n_w [dict get $pump pumps down width]
        dict set sizes master_n_m [dict get $pump pumps down units]
        dict set sizes master_p_w [dict get $pump pumps up width]
        dict set sizes master_p_m [dict get $pump pumps up units]
        set tableUnits [dict get $sizes master_p_m]

        # up and down centred at 1.0 V in the step bench
        lassign [Centre $sizes $comparator [dict get $corners tt] \
            [file join $folder centre round$round] $benchLevels] \
            sizes benchUp benchDown centreRounds seen
        dict set pump pumps up units [dict get $sizes master_p_m]
        set measured [expr {$seen - $mim}]
        if {abs($measured - $extra) > 0.01 * $capacitance} {
            lappend history [dict create round $round side $side extra $measured]
            set extra $measured
            continue
        }

        # drains on y balanced on the centred sizes
        lassign [Balance $sizes [dict get $corners ff_hot] [file join $folder leak round$round] \
            [Input $design drain_max]] downDrain upDrain leak
        dict set sizes pump_n_ext $downDrain
        dict set sizes pump_p_ext $upDrain

        # least ff_hot step on the low-cap MiM
        set hotCorner [dict create ff_hot [dict get $corners ff_hot]]
        set hotStrobe [dict get [Strobes $sizes $hotCorner [file join $folder strobe round$round]] ff_hot]
        set low [mapgm::store::mim low $side [dict get $sizes cap_l]]
        set hotSteps [steps [dict get $tables ff_hot] [dict get $pump pumps] [dict get $corners ff_hot] \
            [expr {$low + $measured}] $levels $design $hotStrobe]
        set least [tcl::mathfunc::min {*}[concat {*}[lmap {level pair} $hotSteps {dict values $pair}]]]
        set bound [mapgm::store::leak_bound [expr {$margin * [dict get $leak current]}] $design \
            [expr {$least / 1e3}] $low]
        dict set bound step_mv $least
        dict set bound capacitance $low
        lappend history [dict create round $round side $side extra $measured \
            leak [dict get $leak current] step_mv $least ratio [dict get $bound ratio]]
        set extra $measured
        if {$mim >= $floor && [dict get $bound met]} {
            set settled 1
            break
        }

        # grow the store for the step charge that the bound asks
        set want [expr {max($floor, ($mim + $extra) * [dict get $bound ratio] - $extra)}]
        set next $side
        while {$next < $widest && [mapgm::store::mim typ $next $next] < $want} {
            set next [format %.1f [expr {$next + 0.1}]]
        }
        if {$next == $side} {
            break
        }
        dict set sizes cap_w $next
        dict set sizes cap_l $next
    }
    if {$round > 8} {
        return -code error -errorcode {MAPGM SIZE STORE} \
            "the store does not settle in eight rounds: [Rounds $history]"
    }
    if {$mim < $floor} {
        return -code error -errorcode {MAPGM SIZE STORE} \
            [format "the store of %.0f fF at the widest side of %s um is under the %.0f fF of its noise" \
                [expr {1e15 * $mim}] $widest [expr {1e15 * $floor}]]
    }

    # blocked-path leak during the strobes at every corner
    set strobes [Strobes $sizes $corners [file join $folder strobe final]]

    # steps at every corner on the MiM of its passive corner and the gates
    set steps {}
    set failures {}
    dict for {name corner} $corners {
        set stored [expr {[mapgm::store::mim [dict get $corner passive] \
            [dict get $sizes cap_w] [dict get $sizes cap_l]] + $extra}]
        set found [steps [dict get $tables $name] [dict get $pump pumps] $corner $stored \
            $levels $design [dict get $strobes $name]]
        dict set steps $name $found
        dict for {level pair} $found {
            dict for {path step} $pair {
                set row [expr {$path eq "up" ? "step_up" : "step_down"}]
                if {$step < [bound $rows $row min] || $step > [bound $rows $row max]} {
                    lappend failures [format "%s at %s, y = %s V: %.2f mV" $row $name $level $step]
                }
            }
        }
    }
    if {[llength $failures]} {
        return -code error -errorcode {MAPGM SIZE STEP} \
            "predicted steps outside the specification:\n[join $failures \n]"
    }

    set result [dict create \
        sizes   $sizes \
        pump    $pump \
        steps   $steps \
        strobe_leak $strobes \
        centre  [dict create up $benchUp down $benchDown rounds $centreRounds \
                    table_units $tableUnits] \
        store   [dict create capacitance $mim seen $seen extra $extra noise_floor $floor \
                    leak $leak leak_margin $margin leak_bound $bound bound_met [dict get $bound met] \
                    settled $settled widest $widest rounds $round history $history \
                    ktc_v [mapgm::store::ktc 27 $mim]] \
        inputs  [dict create design [expr {$designPath eq "" ? "spice/lvq_design.tcl" : $designPath}] \
                    limits $limitsPath]]

    dict set result comparator $comparator
    return $result
}

# Pelgrom fit of a device from make char
proc mapgm::size::Fit {device} {
    variable repository
    return [file join $repository build pelgrom $device.tcl]
}

# sizing file of the cell's sizes and the comparator's
proc mapgm::size::Whole {path sizes comparator {header ""}} {
    variable comparatorSizes

    set groups [Groups]
    dict set groups "comparator front end, for the column circuit" $comparatorSizes
    foreach name $comparatorSizes {
        dict set sizes $name [dict get $comparator $name]
    }
    return [Sizes $path $sizes $groups $header]
}

# build/sizing.tcl and the sizing file
proc mapgm::size::write {result sizingPath sizesPath} {
    Whole $sizesPath [dict get $result sizes] [dict get $result comparator] [list \
        "Generated by `mapgm size` (make resize copies it here) from the device" \
        "tables of make char, the Pelgrom fits, spice/lvq_design.tcl and the" \
        "locked specification. Edit the design inputs, not this file."]

    file mkdir [file dirname $sizingPath]
    set channel [open $sizingPath w]
    puts $channel "# Sizing of the template column, written by `mapgm size`; a generated file"
    puts $channel $result
    close $channel
    return [list $sizingPath $sizesPath]
}
