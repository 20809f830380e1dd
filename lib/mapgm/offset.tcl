# ============================================================================
# offset.tcl  offset bench: ramp trip points against a DC search
# ============================================================================

namespace eval mapgm::offset {
    namespace export figures search_deck compare sigmas jobs check

    variable repository [file dirname [file dirname $mapgm::home]]

    # levels of y and the names the offset bench prints for them
    variable levels {0.5 1.0 1.5}
    variable names  {offset_0p5_mv offset_1p0_mv offset_1p5_mv}

    # largest difference, in mV, of a ramp trip point from the search
    variable tolerance 0.5

    # search window each side of y, in V, and its halvings
    variable span   0.02
    variable rounds 16

    # sample of the cross-check, and the Monte Carlo of make predict
    variable seed    1
    variable samples 40
    variable groups  4

    variable says "offset cross-check failed"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc mapgm::offset::Refuse {kind message} {
    return -code error -errorcode [list MAPGM OFFSET $kind] $message
}

# Offset in mV at each level, from one run's output, which must print
# each level's name exactly once.
proc mapgm::offset::figures {text} {
    variable levels
    variable names

    if {[catch {mapgm::ngspice::figures $text} figures]} {
        Refuse OUTPUT $figures
    }
    set found {}
    foreach level $levels name $names {
        set values [mapgm::ngspice::values $figures $name]
        if {[llength $values] != 1} {
            Refuse OUTPUT "the run prints $name [llength $values] times, not once"
        }
        dict set found $level [lindex $values 0]
    }
    return $found
}

# sigma and mean of each level over the samples of a Monte Carlo, whose
# output prints a sample line before each sample's figures
proc mapgm::offset::sigmas {text count} {
    variable levels
    variable names

    if {![string is integer -strict $count] || $count < 2} {
        Refuse COUNT "a sigma needs at least 2 samples, not \"$count\""
    }
    if {[catch {mapgm::ngspice::figures $text} figures]} {
        Refuse OUTPUT $figures
    }
    set samples [llength [mapgm::ngspice::values $figures sample]]
    if {$samples != $count} {
        Refuse COUNT "the output holds $samples samples, expected $count"
    }
    set result {}
    foreach level $levels name $names {
        set values [mapgm::ngspice::values $figures $name]
        if {[llength $values] != $count} {
            Refuse COUNT "the output holds [llength $values] values of $name, expected $count"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        if {$squares == 0} {
            Refuse SPREAD "all $count values of $name are equal, so no mismatch was drawn"
        }
        dict set result $level [dict create sigma_mv [expr {sqrt($squares / ($count - 1))}] \
            mean_mv $mean]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Search deck
# ----------------------------------------------------------------------------

# One source line of the deck with its continuation lines replaced by a
# DC source. The source must be there exactly once.
proc mapgm::offset::Replace {lines name nodes value} {
    set found [lsearch -all -regexp $lines "(?i)^$name\\s"]
    if {[llength $found] != 1} {
        Refuse BENCH "the offset bench has [llength $found] sources named $name, not one"
    }
    set first [lindex $found 0]
    set last $first
    while {$last + 1 < [llength $lines] && [string index [lindex $lines $last+1] 0] eq "+"} {
        incr last
    }
    return [lreplace $lines $first $last "$name $nodes $value"]
}

# The offset deck of one sample turned into DC operating points: ARM low,
# y held at each level, and x found by halving a window of span each side
# of y until CMP crosses half the supply. The devices and their order stay
# as in the ramp's deck, so one seed draws the same sample in both. The
# ends of each window are printed, so that a window without a trip fails.
# Each op makes a new plot, so the window is kept in shell variables.
proc mapgm::offset::search_deck {deck} {
    variable levels
    variable names
    variable span
    variable rounds

    set lines [split $deck \n]
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start} {
        Refuse BENCH "the offset bench has no .control block"
    }
    set lines [lreplace $lines $start $end]
    set lines [lsearch -all -inline -not -regexp $lines {(?i)^\.(tran|end)\M}]
    set lines [Replace $lines Varm {arm 0} 0]
    set lines [Replace $lines Vy {xc1.y 0} [lindex $levels 0]]
    set lines [Replace $lines Vx {x 0} [lindex $levels 0]]

    lappend lines .control
    foreach level $levels name $names {
        set low [format %.6g [expr {$level - $span}]]
        set high [format %.6g [expr {$level + $span}]]
        lappend lines \
            "alter vy dc = $level" \
            "alter vx dc = $low" op "let ends = v(cmp)" "echo \"cmp_low_v = \$&ends\"" \
            "alter vx dc = $high" op "let ends = v(cmp)" "echo \"cmp_high_v = \$&ends\"" \
            "set lo = $low" "set hi = $high" \
            "repeat $rounds" \
            "  let mid = (\$lo + \$hi) / 2" \
            "  set middle = \"\$&mid\"" \
            "  alter vx dc = \$middle" \
            "  op" \
            "  if v(cmp) > \$&half" \
            "    set hi = \$middle" \
            "  else" \
            "    set lo = \$middle" \
            "  end" \
            end \
            "let found = ((\$lo + \$hi) / 2 - $level) * 1000" \
            "echo \"$name = \$&found\""
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Offsets of the search run, after its window ends are checked: CMP low
# at the low end and high at the high end of every level's window.
proc mapgm::offset::searched {text vdd} {
    variable levels

    if {[catch {mapgm::ngspice::figures $text} figures]} {
        Refuse OUTPUT $figures
    }
    set lows [mapgm::ngspice::values $figures cmp_low_v]
    set highs [mapgm::ngspice::values $figures cmp_high_v]
    if {[llength $lows] != [llength $levels] || [llength $highs] != [llength $levels]} {
        Refuse OUTPUT "the search prints [llength $lows] low and [llength $highs] high window\
            ends for [llength $levels] levels"
    }
    foreach level $levels low $lows high $highs {
        if {!($low < $vdd / 2.0 && $high > $vdd / 2.0)} {
            Refuse WINDOW [format "at y = %s V the window holds no trip: CMP is %.3g V at its\
                low end and %.3g V at its high end" $level $low $high]
        }
    }
    return [figures $text]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Rows {level ramp search difference} and the largest difference; fails
# with every level whose difference exceeds the tolerance.
proc mapgm::offset::compare {ramp search tolerance} {
    variable says

    if {![dict size $ramp]} {
        Refuse EMPTY "$says: nothing to compare"
    }
    if {[lsort -real [dict keys $ramp]] ne [lsort -real [dict keys $search]]} {
        Refuse LEVELS "$says: the ramp has levels [dict keys $ramp], the search [dict keys $search]"
    }
    set lines [list [format "%-8s %10s %10s %10s  %s" "y V" "ramp mV" "search mV" "diff mV" verdict]]
    set failures {}
    set worst 0.0
    dict for {level value} $ramp {
        set other [dict get $search $level]
        foreach number [list $value $other] {
            if {![mapgm::ngspice::Finite $number]} {
                Refuse VALUE "$says: \"$number\" at y = $level V is not a number"
            }
        }
        set difference [expr {$value - $other}]
        set worst [expr {max($worst, abs($difference))}]
        if {abs($difference) > $tolerance} {
            set verdict "differs by more than $tolerance mV"
            lappend failures [format "y = %s V: ramp %.3f mV, search %.3f mV" $level $value $other]
        } else {
            set verdict agrees
        }
        lappend lines [format "%-8s %10.3f %10.3f %10.3f  %s" $level $value $other $difference $verdict]
    }
    if {[llength $failures]} {
        Refuse DISAGREE "$says:\n[join $failures \n]\n\n[join $lines \n]"
    }
    return [list $lines $worst]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# the offset bench's deck at tt with the schematics, for one seed
proc mapgm::offset::Deck {seed {netlists ""}} {
    variable repository

    if {$netlists eq ""} {
        set spice [file join $repository spice]
        set netlists [lmap cell {lvq_cell lvq_pumpbias lvq_learn} {file join $spice $cell.spice}]
    }
    set limits [mapgm::ngspice::corners [file join $repository signoff lvq_column.limits.toml]]
    set tt [mapgm::ngspice::corner $limits tt]
    return [list [mapgm::ngspice::deck [file join $repository benches offset.sp] $tt $netlists $seed] \
        [dict get $tt vdd]]
}

# ngspice jobs: the ramp and the search of one sample, and the Monte Carlo
# of the offset bench in groups of seeds from 1
proc mapgm::offset::jobs {folder {netlists ""}} {
    variable seed
    variable samples
    variable groups

    lassign [Deck $seed $netlists] ramp
    set jobs [list \
        [list offset_ramp $ramp [file join $folder offset_ramp]] \
        [list offset_search [search_deck $ramp] [file join $folder offset_search]]]
    set group 0
    foreach seeds [mapgm::predict::seeds $samples $groups] {
        lappend jobs [list offset_bench_$group \
            [mapgm::predict::unroll [lindex [Deck 1 $netlists] 0] $seeds] \
            [file join $folder offset_bench_$group]]
        incr group
    }
    return $jobs
}

# The cross-check from the outputs of jobs: returns {lines worst}.
proc mapgm::offset::check {outputs} {
    variable tolerance
    variable seed

    lassign [Deck $seed] ramp vdd
    return [compare [figures [dict get $outputs offset_ramp]] \
        [searched [dict get $outputs offset_search] $vdd] $tolerance]
}

# sigma and mean of each level over the Monte Carlo groups
proc mapgm::offset::montecarlo {outputs} {
    variable samples

    set text {}
    foreach name [lsort -dictionary [dict keys $outputs offset_bench_*]] {
        append text [dict get $outputs $name] \n
    }
    return [sigmas $text $samples]
}
