# ============================================================================
# predict.tcl  predictions of the solver against ngspice runs
# ============================================================================

namespace eval mapgm::predict {
    namespace export agree compare unroll seeds asymmetry steps decisions

    variable repository [file dirname [file dirname $mapgm::home]]

    # every prediction within this fraction of its run
    variable band 0.25

    # step bench corners, and the Monte Carlo of the step bench
    variable corners {tt ss_cold ff_hot}
    variable samples 100
    variable groups  4

    # decision after a code edge, at 2 mV and y = 1.0 V, second column of
    # the delay bench
    variable delayCorner ss_cold
    variable delayLevel  1.0
    variable delayColumn 1

    variable says "prediction check failed"
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# A prediction agrees when it lies within band of the simulated value and
# has its sign.
proc mapgm::predict::agree {predicted measured band} {
    foreach value [list $predicted $measured] {
        if {![mapgm::ngspice::Finite $value]} {
            return -code error -errorcode {MAPGM PREDICT VALUE} "\"$value\" is not a number"
        }
    }
    if {$measured == 0} {
        return -code error -errorcode {MAPGM PREDICT VALUE} "the run gives 0, so no ratio exists"
    }
    set ratio [expr {double($predicted) / $measured}]
    if {$ratio < 1.0 - $band || $ratio > 1.0 + $band} {
        return -code error -errorcode {MAPGM PREDICT DISAGREE} \
            [format "predicted %.4g is %.3f times the run's %.4g, outside 1 +- %.2f" \
                $predicted $ratio $measured $band]
    }
    return $ratio
}

# Rows {name predicted measured}, where predicted may be {failed REASON}.
# Returns the table's lines; raises the check's failure with every row that
# is outside the band or could not be predicted.
proc mapgm::predict::compare {rows band} {
    variable says

    if {![llength $rows]} {
        return -code error -errorcode {MAPGM PREDICT EMPTY} "$says: nothing to compare"
    }
    set lines [list [format "%-34s %12s %12s %8s  %s" prediction predicted run ratio verdict]]
    set failures {}
    foreach row $rows {
        if {[llength $row] != 3} {
            return -code error -errorcode {MAPGM PREDICT ROW} "$says: cannot read row \"$row\""
        }
        lassign $row name predicted measured
        if {[lindex $predicted 0] eq "failed"} {
            lappend lines [format "%-34s %12s %12s %8s  %s" $name - $measured - "failed: [lindex $predicted 1]"]
            lappend failures "row $name not predicted: [lindex $predicted 1]"
            continue
        }
        if {[catch {agree $predicted $measured $band} ratio]} {
            lappend lines [format "%-34s %12s %12s %8s  %s" $name $predicted $measured - "failed: $ratio"]
            lappend failures "row $name disagrees: $ratio"
            continue
        }
        lappend lines [format "%-34s %12.4g %12.4g %8.3f  %s" $name $predicted $measured $ratio agrees]
    }
    if {[llength $failures]} {
        return -code error -errorcode {MAPGM PREDICT FAILED} \
            "$says:\n[join $failures \n]\n\n[join $lines \n]"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Monte Carlo of a bench
# ----------------------------------------------------------------------------

# One deck that draws a sample for each seed and runs the bench's control
# block again for it. The block must begin with run, so that setseed and
# reset can be put ahead of each run. A seed option is dropped, because
# ngspice reseeds from it at every reset and so draws one sample only.
proc mapgm::predict::unroll {deck seeds} {
    set lines [lsearch -all -inline -not -regexp [split $deck \n] {^\.option seed=}]
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start || [llength [lsearch -all -exact $lines .control]] != 1} {
        return -code error -errorcode {MAPGM PREDICT BENCH} \
            "the bench has no single .control block to repeat for each sample"
    }
    set block [lrange $lines $start+1 $end-1]
    set first [lsearch -not -regexp $block {^\s*(\*.*)?$}]
    if {$first < 0 || [string trim [lindex $block $first]] ne "run"} {
        return -code error -errorcode {MAPGM PREDICT BENCH} \
            "the bench's .control block does not begin with run"
    }
    set body [lrange $block $first+1 end]
    set repeated {}
    foreach seed $seeds {
        lappend repeated "setseed $seed" reset run "echo sample = $seed" {*}$body
    }
    return [join [concat [lrange $lines 0 $start] $repeated [lrange $lines $end end]] \n]
}

# Seeds 1 to samples in groups of nearly equal size, one Monte Carlo deck
# each, so that the groups run on separate cores.
proc mapgm::predict::seeds {samples groups} {
    set size [expr {int(ceil($samples / double($groups)))}]
    set found {}
    for {set group 0} {$group < $groups} {incr group} {
        set seeds {}
        for {set seed [expr {$group * $size + 1}]} {$seed <= min($samples, ($group + 1) * $size)} {incr seed} {
            lappend seeds $seed
        }
        if {[llength $seeds]} {
            lappend found $seeds
        }
    }
    return $found
}

# Signed asymmetry in percent of every sample at each level, from the
# step bench's up_mv and down_mv lines, which follow each sample line.
proc mapgm::predict::asymmetry {figures levels} {
    set found {}
    set samples 0
    set ups {}
    set downs {}
    foreach {name value} [concat $figures {sample 0}] {
        switch -- $name {
            sample {
                if {$samples} {
                    if {[llength $ups] != [llength $levels] || [llength $downs] != [llength $levels]} {
                        return -code error -errorcode {MAPGM PREDICT OUTPUT} \
                            "sample $seed prints [llength $ups] up and [llength $downs] down steps\
                             for [llength $levels] levels"
                    }
                    foreach level $levels up $ups down $downs {
                        dict lappend found $level [expr {200.0 * ($up - $down) / ($up + $down)}]
                    }
                }
                set seed $value
                incr samples
                set ups {}
                set downs {}
            }
            up_mv   {lappend ups $value}
            down_mv {lappend downs $value}
        }
    }
    if {![dict size $found]} {
        return -code error -errorcode {MAPGM PREDICT OUTPUT} "the Monte Carlo prints no sample"
    }
    return $found
}

# sigma about each level's own mean, pooled over the levels
proc mapgm::predict::Pooled {values} {
    set squares 0.0
    set degrees 0
    dict for {level list} $values {
        if {[llength $list] < 2} {
            return -code error -errorcode {MAPGM PREDICT OUTPUT} \
                "level $level has [llength $list] samples, too few for a sigma"
        }
        set mean [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
        foreach value $list {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        incr degrees [expr {[llength $list] - 1}]
    }
    return [expr {sqrt($squares / $degrees)}]
}

# up and down steps of the step bench, level by level
proc mapgm::predict::steps {figures levels} {
    set ups [mapgm::ngspice::values $figures up_mv]
    set downs [mapgm::ngspice::values $figures down_mv]
    if {[llength $ups] != [llength $levels] || [llength $downs] != [llength $levels]} {
        return -code error -errorcode {MAPGM PREDICT OUTPUT} \
            "the step bench prints [llength $ups] up and [llength $downs] down steps\
             for [llength $levels] levels"
    }
    set found {}
    foreach level $levels up $ups down $downs {
        dict set found $level up $up
        dict set found $level down $down
    }
    return $found
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# The solver's predictions, or the reason they could not be made. A
# look-up outside a table fails the predictions by name, so that such a
# fault is caught and not a crash.
proc mapgm::predict::Solve {folder} {
    if {[catch {mapgm::size::solve [file join $folder size]} result options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {MAPGM LUT}} {
            return [list failed "look-up outside a table: $result"]
        }
        return -options $options $result
    }
    return $result
}

# ngspice jobs of the independent runs, on the solved sizes: the sizing
# file and copies of the cells lie in the folder's sizes, as in the
# solver's own bench runs
proc mapgm::predict::Jobs {folder solved} {
    variable repository
    variable corners
    variable samples
    variable groups

    set netlists [mapgm::size::Copies [dict get $solved sizes] [dict get $solved comparator] \
        [file join $folder sizes]]
    set bench [file join $repository benches step.sp]
    set limits [mapgm::ngspice::corners [file join $repository signoff lvq_column.limits.toml]]

    set jobs {}
    foreach corner $corners {
        lappend jobs [list step_$corner \
            [mapgm::ngspice::deck $bench [mapgm::ngspice::corner $limits $corner] $netlists] \
            [file join $folder step_$corner]]
    }
    variable delayCorner
    lappend jobs [list delay \
        [mapgm::ngspice::deck [file join $repository benches delay.sp] \
            [mapgm::ngspice::corner $limits $delayCorner] $netlists] \
        [file join $folder delay]]
    set tt [mapgm::ngspice::corner $limits tt]
    set group 0
    foreach seeds [seeds $samples $groups] {
        lappend jobs [list asymmetry_$group \
            [unroll [mapgm::ngspice::deck $bench $tt $netlists 1] $seeds] \
            [file join $folder asymmetry_$group]]
        incr group
    }
    set sizes [file join $folder sizes lvq_sizes.spice]
    lappend jobs [list noise [mapgm::store::noise_deck $sizes $tt [file join $folder sizes]] \
        [file join $folder noise]]
    lappend jobs [list offset \
        [mapgm::comparator::offset_deck [dict get $solved comparator] 1 $samples] \
        [file join $folder offset]]
    return [list $jobs $netlists]
}

# Runs the solver and the independent runs, and holds each prediction to
# its run. The offset bench's Monte Carlo and its DC cross-check, the
# longest runs, follow only when the other predictions hold. Returns the
# table; fails with the check's own message.
proc mapgm::predict::check {folder} {
    variable corners
    variable band

    file delete -force $folder
    set solved [Solve $folder]
    set levels [mapgm::size::Input [mapgm::size::design] bench_levels]

    # A solver that could not size has no sizes to simulate. Every row is
    # then a failed prediction, and compare fails the check with their
    # names and no run.
    if {[lindex $solved 0] eq "failed"} {
        compare [Rows $solved {} $levels {}] $band
    }
    lassign [Jobs $folder $solved] jobs netlists
    set outputs [mapgm::ngspice::batch $jobs]

    set measured {}
    foreach corner $corners {
        dict set measured step $corner \
            [steps [mapgm::ngspice::figures [dict get $outputs step_$corner]] $levels]
    }
    set values {}
    dict for {name text} $outputs {
        if {[string match asymmetry_* $name]} {
            dict for {level list} [asymmetry [mapgm::ngspice::figures $text] $levels] {
                dict lappend values $level {*}$list
            }
        }
    }
    dict set measured asymmetry [Pooled $values]
    dict set measured ktc [mapgm::store::noise [dict get $outputs noise]]
    dict set measured delay [decisions [mapgm::ngspice::figures [dict get $outputs delay]]]

    set rows [Rows $solved $measured $levels $outputs]
    if {[catch {compare $rows $band} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MAPGM PREDICT}} {
            return -options $options $message
        }
        return -code error -errorcode {MAPGM PREDICT FAILED} \
            "$message\n\nThe offset bench's Monte Carlo and its DC cross-check were not run,\
             because the predictions above failed."
    }

    set outputs [mapgm::ngspice::batch [mapgm::offset::jobs $folder $netlists]]
    set bench [mapgm::offset::montecarlo $outputs]
    dict for {level figures} $bench {
        lappend rows [list "offset bench sigma mV $level" \
            [format %.4g [dict get $solved comparator offset_points tt $level total]] \
            [dict get $figures sigma_mv]]
    }
    set crossFailed [catch {mapgm::offset::check $outputs} cross]
    set predictFailed [catch {compare $rows $band} lines]
    if {$predictFailed || $crossFailed} {
        set messages {}
        foreach failed [list $predictFailed $crossFailed] message [list $lines $cross] {
            if {$failed} {
                lappend messages $message
            }
        }
        return -code error -errorcode {MAPGM PREDICT FAILED} [join $messages "\n\n"]
    }
    lappend lines "" "offset bench at tt, [set mapgm::offset::samples] samples"
    dict for {level figures} $bench {
        lappend lines [format "  y = %s V: sigma %.3f mV, mean %.3f mV" $level \
            [dict get $figures sigma_mv] [dict get $figures mean_mv]]
    }
    lassign $cross crossLines worst
    lappend lines "" "offset bench, ramp against DC search, seed [set mapgm::offset::seed] at tt" \
        {*}$crossLines [format "largest difference %.3f mV, within %s mV" $worst \
            [set mapgm::offset::tolerance]]
    return $lines
}

# Rows {name predicted run} of the predictions whose runs are done first;
# a prediction the solver could not make is {failed REASON} and has no
# run. The up step at tt and 1.0 V is the one the solver centres the up
# master on, so its row is named as tuned on.
proc mapgm::predict::Rows {solved measured levels outputs} {
    variable corners
    variable samples
    variable delayCorner
    variable delayLevel

    set rows {}
    if {[lindex $solved 0] eq "failed"} {
        set reason [lindex $solved 1]
        foreach corner $corners {
            foreach level $levels {
                foreach path {up down} {
                    lappend rows [list [Step $path $corner $level] [list failed $reason] -]
                }
            }
        }
        foreach name [list "asymmetry sigma %" "kT/C noise V" "offset sigma mV" \
                {*}[lmap direction {up down} {Decision $direction}]] {
            lappend rows [list $name [list failed $reason] -]
        }
        return $rows
    }

    foreach corner $corners {
        foreach level $levels {
            foreach path {up down} {
                lappend rows [list [Step $path $corner $level] \
                    [format %.4g [dict get $solved steps $corner $level $path]] \
                    [dict get $measured step $corner $level $path]]
            }
        }
    }
    lappend rows [list "asymmetry sigma %" \
        [format %.4g [dict get $solved pump sigma_pct]] [dict get $measured asymmetry]]
    lappend rows [list "kT/C noise V" \
        [format %.4g [dict get $solved store ktc_v]] [dict get $measured ktc]]
    set offset [mapgm::comparator::offset_parse [dict get $outputs offset] $samples]
    lappend rows [list "offset sigma mV" \
        [format %.4g [dict get $solved comparator stage_sigma_mv]] [dict get $offset sigma_mv]]
    foreach direction {up down} {
        lappend rows [list [Decision $direction] \
            [format %.4g [expr {1e6 * [dict get $solved comparator offset_points \
                $delayCorner $delayLevel delay $direction]}]] \
            [dict get $measured delay $direction]]
    }
    return $rows
}

# name of a decision row
proc mapgm::predict::Decision {direction} {
    variable delayCorner
    variable delayLevel
    return "decision $direction us $delayCorner $delayLevel"
}

# Decision times at 2 mV of the delay bench's column at the checked
# level, up and down. The bench prints each of its three columns in turn.
proc mapgm::predict::decisions {figures} {
    variable delayColumn

    set found {}
    foreach {direction name} {up rise_2mv_us down fall_2mv_us} {
        set values [mapgm::ngspice::values $figures $name]
        if {[llength $values] != 3} {
            return -code error -errorcode {MAPGM PREDICT OUTPUT} \
                "the delay bench prints $name [llength $values] times, not once for each of three columns"
        }
        dict set found $direction [lindex $values $delayColumn]
    }
    return $found
}

# name of a step row
proc mapgm::predict::Step {path corner level} {
    set name "step $path $corner $level"
    if {$path eq "up" && $corner eq "tt" && $level == 1.0} {
        append name " (tuned on)"
    }
    return $name
}
