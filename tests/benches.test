# ============================================================================
# benches.test  control blocks of the offset, learn, bias and delay benches
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set cases [file join $here cases]
set runs  0

proc readFile {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the bench's .control block as committed
proc control {bench} {
    set lines [split [readFile [file join $::root benches $bench.sp]] \n]
    set starts [lsearch -all -exact $lines .control]
    set ends   [lsearch -all -exact $lines .endc]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        error "benches/$bench.sp has no single .control block"
    }
    return [lrange $lines [lindex $starts 0] [lindex $ends 0]]
}

# A planted deck with the parameters of one case and without the named
# elements, with the bench's control block ahead of .end. A parameter or
# element that is not there once fails, so that no case runs the default.
proc deck {bench name values {without {}}} {
    set lines [split [readFile [file join $::cases $name]] \n]
    dict for {parameter value} $values {
        set found [lsearch -all -regexp $lines "^\\.param\\s+$parameter\\s*="]
        if {[llength $found] != 1} {
            error "$name has [llength $found] lines .param $parameter, not one"
        }
        lset lines [lindex $found 0] ".param $parameter = $value"
    }
    foreach element $without {
        set found [lsearch -all -regexp $lines "^$element\\s"]
        if {[llength $found] != 1} {
            error "$name has [llength $found] lines $element, not one"
        }
        set first [lindex $found 0]
        set last $first
        while {[string index [lindex $lines $last+1] 0] eq "+"} {
            incr last
        }
        set lines [lreplace $lines $first $last]
    }
    set end [lsearch -exact $lines .end]
    if {$end < 0} {
        error "$name has no .end"
    }
    return [join [linsert $lines $end {*}[control $bench] ""] \n]
}

# One ngspice run in a folder of its own and on one thread, which returns
# what ngspice printed. A failed measure does not stop ngspice, so the
# output is returned as it is for the cases to read.
proc simulate {bench name values {without {}}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set text [deck $bench $name $values $without]
    set folder [makeDirectory [format run%03d [incr ::runs]]]
    mapgm::ngspice::init $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp >& output.txt} message]
    } finally {
        cd $here
    }
    set output [readFile [file join $folder output.txt]]
    removeDirectory [file tail $folder]
    if {$failed} {
        error "ngspice stopped on $name: $message\n$output"
    }
    return $output
}

# the same deck through the project's own run, which judges the output
proc judged {bench name values {without {}}} {
    set folder [makeDirectory [format run%03d [incr ::runs]]]
    try {
        mapgm::ngspice::run [deck $bench $name $values $without] $folder
    } finally {
        removeDirectory [file tail $folder]
    }
}

# every value printed under a name, as printed
proc printed {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} {
            lappend found [string trim $value]
        }
    }
    return $found
}

# A figure printed once as a number is one the flow would take; anything
# else is shown as no figure.
proc taken {text name} {
    set values [printed $text $name]
    if {[llength $values] == 1 && [mapgm::ngspice::Finite [lindex $values 0]]} {
        return "$name = [lindex $values 0]"
    }
    return "no $name"
}

# ----------------------------------------------------------------------------
# Offset bench, worst level
# ----------------------------------------------------------------------------

proc offsets {values} {
    set text [simulate offset benches_offset.sp $values]
    lmap name {offset_0p5_mv offset_1p0_mv offset_1p5_mv offset_mv} {printed $text $name}
}

test benches-1.1 {the worst offset is the first level's when it is the largest} -body {
    offsets {offset1 3m offset2 -1m offset3 2m}
} -result {3 -1 2 3}

test benches-1.2 {the worst offset is the middle level's when it is the largest} -body {
    offsets {offset1 1m offset2 -3m offset3 2m}
} -result {1 -3 2 -3}

test benches-1.3 {the worst offset is the last level's when it is the largest} -body {
    offsets {offset1 1m offset2 -2m offset3 3m}
} -result {1 -2 3 3}

test benches-1.4 {a negative offset beats a smaller positive one before it, with its sign} -body {
    offsets {offset1 2m offset2 -2.5m offset3 0.1m}
} -result {2 -2.5 0.1 -2.5}

test benches-1.5 {a positive offset beats a smaller negative one before it} -body {
    offsets {offset1 -2m offset2 0.1m offset3 2.5m}
} -result {-2 0.1 2.5 2.5}

test benches-1.6 {magnitudes 0.01 mV apart, the larger last and then first} -body {
    list [lindex [offsets {offset1 -2m offset2 2.01m offset3 0.5m}] end] \
        [lindex [offsets {offset1 2.01m offset2 -2m offset3 0.5m}] end]
} -result {2.01 2.01}

test benches-1.7 {a last level that never trips gives no offset and no worst offset} -body {
    set text [simulate offset benches_offset.sp {tripped3 0}]
    list [taken $text offset_1p5_mv] [taken $text offset_mv]
} -result {{no offset_1p5_mv} {no offset_mv}}

test benches-1.8 {a middle level that never trips gives no offset and no worst offset} -body {
    set text [simulate offset benches_offset.sp {tripped2 0}]
    list [taken $text offset_1p0_mv] [taken $text offset_mv]
} -result {{no offset_1p0_mv} {no offset_mv}}

test benches-1.9 {the project's run fails a bench whose last or middle level never trips} -body {
    list [catch {judged offset benches_offset.sp {tripped3 0}}] \
        [catch {judged offset benches_offset.sp {tripped2 0}}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Learn bench, direction errors and POLB flips
# ----------------------------------------------------------------------------

proc counts {values {without {}}} {
    set text [simulate learn benches_learn.sp $values $without]
    list [printed $text direction_errors] [printed $text polb_flips]
}

test benches-2.1 {steps of the right sign and a held POLB count nothing} -body {
    set text [simulate learn benches_learn.sp {}]
    lmap name {step_mv select_mv polb_at_strobe polb_at_pump direction_errors polb_flips} {
        printed $text $name
    }
} -result {{20 -20} {0 0} {1 0} {1 0} 0 0}

test benches-2.2 {a step down in column 1 is one direction error} -body {
    counts {step1 -20m}
} -result {1 0}

test benches-2.3 {a step up in column 2 is one direction error} -body {
    counts {step2 20m}
} -result {1 0}

test benches-2.4 {wrong steps in both columns are two direction errors} -body {
    counts {step1 -20m step2 20m}
} -result {2 0}

test benches-2.5 {a zero step is an error in column 1, in column 2 and in both} -body {
    list [lindex [counts {step1 0}] 0] [lindex [counts {step2 0}] 0] \
        [lindex [counts {step1 0 step2 0}] 0]
} -result {1 1 2}

test benches-2.6 {steps of 1 uV count by their sign alone} -body {
    list [counts {step1 1u step2 -1u}] [counts {step1 -1u step2 1u}]
} -result {{0 0} {2 0}}

test benches-2.7 {a POLB that changes between STROBE and the end of the pump is a flip} -body {
    list [counts {latch1 1.8 pump1 0}] [counts {latch2 0 pump2 1.8}] \
        [counts {latch1 1.8 pump1 0 latch2 0 pump2 1.8}]
} -result {{0 1} {0 1} {0 2}}

test benches-2.8 {a POLB 1 mV either side of half the supply reads high or low} -body {
    lmap values {
        {latch1 0.901 pump1 0.901}
        {latch1 0.899 pump1 0.899}
        {latch1 0.901 pump1 0.899}
        {latch1 0.899 pump1 0.901}
    } {
        set text [simulate learn benches_learn.sp $values]
        list [lindex [printed $text polb_at_strobe] 0] [lindex [printed $text polb_at_pump] 0] \
            [printed $text polb_flips]
    }
} -result {{1 1 0} {0 0 0} {1 0 1} {0 1 1}}

# A column whose reading is missing counts as wrong in both counters, so
# both learn rows fail.
test benches-2.9 {a column without its POLB counts as a flip and a direction error} -body {
    set text [simulate learn benches_learn.sp {} Vpolb2]
    list [taken $text polb_flips] [taken $text direction_errors]
} -result {{polb_flips = 1} {direction_errors = 1}}

test benches-2.10 {a column without its stored y counts as a flip and a direction error} -body {
    set text [simulate learn benches_learn.sp {} Xc1]
    list [taken $text polb_flips] [taken $text direction_errors]
} -result {{polb_flips = 1} {direction_errors = 1}}

test benches-2.11 {the project's run fails a bench without a POLB or a stored y} -body {
    list [catch {judged learn benches_learn.sp {} Vpolb2}] \
        [catch {judged learn benches_learn.sp {} Xc1}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bias bench, started flag
# ----------------------------------------------------------------------------

proc started {values} {
    set text [simulate bias benches_bias.sp $values]
    lmap name {supply_ua supply_end_ua started} {printed $text $name}
}

test benches-3.1 {an end current 4.9 % above the operating point has started} -body {
    started {final 1.049u}
} -result {1 1.049 1}

test benches-3.2 {an end current 5.1 % above the operating point has not} -body {
    started {final 1.051u}
} -result {1 1.051 0}

test benches-3.3 {an end current 4.9 % below the operating point has started} -body {
    started {final 0.951u}
} -result {1 0.951 1}

test benches-3.4 {an end current 5.1 % below the operating point has not} -body {
    started {final 0.949u}
} -result {1 0.949 0}

test benches-3.5 {the margin is the deck's parameter} -body {
    started {final 1.051u margin 0.1}
} -result {1 1.051 1}

test benches-3.6 {a run that stops before the end reading gives no started flag} -body {
    set text [simulate bias benches_bias.sp {tstop 2m}]
    taken $text started
} -result {no started}

test benches-3.7 {a column that draws no current at either reading has not started} -body {
    lindex [started {static 0 final 0}] end
} -result 0

# ----------------------------------------------------------------------------
# Delay bench, decision times and trips
# ----------------------------------------------------------------------------

set decisions {rise_2mv_us rise_5mv_us rise_10mv_us fall_2mv_us fall_5mv_us fall_10mv_us}

# A printed value within the tolerance of its hand value shows as the
# hand value, any other as printed. A value that is no number stops the
# case.
proc near {values hands tolerance} {
    if {[llength $values] != [llength $hands]} {
        return "[llength $values] values, not [llength $hands]: $values"
    }
    lmap value $values hand $hands {
        expr {abs($value - $hand) <= $tolerance ? $hand : $value}
    }
}

# columns and edges the bench reports without a decision
proc undecided {text} {
    lmap {line column edge} [regexp -all -inline -line \
            {^column (\d+): no decision within 40 us of the edge (up|down) at} $text] {
        list $column $edge
    }
}

test benches-4.1 {every planted decision is read back under its edge and column} -body {
    set text [simulate delay benches_delay.sp {}]
    lmap name $decisions hands {
        {3.2 5.3 7.4} {2.0 3.1 4.4} {1.0 1.7 2.6} {4.1 6.2 8.3} {2.5 3.6 4.9} {1.5 2.2 3.0}
    } {
        near [printed $text $name] $hands 0.02
    }
} -result {{3.2 5.3 7.4} {2.0 3.1 4.4} {1.0 1.7 2.6} {4.1 6.2 8.3} {2.5 3.6 4.9} {1.5 2.2 3.0}}

test benches-4.2 {the 2 mV delay is printed for the edge up and then down in every column} -body {
    set text [simulate delay benches_delay.sp {}]
    near [printed $text delay_2mv_us] {3.2 4.1 5.3 6.2 7.4 8.3} 0.02
} -result {3.2 4.1 5.3 6.2 7.4 8.3}

test benches-4.3 {a decision 39.9 us after any edge is measured} -body {
    set text [simulate delay benches_delay.sp {
        rise2_2 39.9u rise5_2 39.9u rise10_2 39.9u fall2_2 39.9u fall5_2 39.9u fall10_2 39.9u
    }]
    list [lmap name $decisions {near [lindex [printed $text $name] 1] 39.9 0.02}] [undecided $text]
} -result {{39.9 39.9 39.9 39.9 39.9 39.9} {}}

test benches-4.4 {a decision 40.1 us after any edge prints the window and says which edge} -body {
    set text [simulate delay benches_delay.sp {
        rise2_1 40.1u rise5_1 40.1u rise10_1 40.1u fall2_1 40.1u fall5_1 40.1u fall10_1 40.1u
    }]
    list [lmap name $decisions {lindex [printed $text $name] 0}] [undecided $text]
} -result {{40 40 40 40 40 40} {{1 up} {1 up} {1 up} {1 down} {1 down} {1 down}}}

# Each window ends 39.95 us after its edge's middle, where the next step
# of the reference begins, and the last one where the transient stops.
test benches-4.5 {a decision 39.93 us after the last edge is measured} -body {
    set text [simulate delay benches_delay.sp {fall10_3 39.93u}]
    list [near [lindex [printed $text fall_10mv_us] 2] 39.93 0.02] [undecided $text]
} -result {39.93 {}}

test benches-4.6 {planted trips are printed within the search's last step} -body {
    set text [simulate delay benches_delay.sp {}]
    near [printed $text trip_mv] {-1.23 2.46 -2.64} 0.1
} -result {-1.23 2.46 -2.64}

# Each planted CMP decides against its own trip, and a trip beyond the
# 2 mV overdrive puts a 2 mV edge on the wrong side of it unless the
# bench places the edges about the trip it read.
test benches-4.7 {edges are placed about each column's trip on either side of y} -body {
    set text [simulate delay benches_delay.sp {trip1 2.64m trip2 -2.46m trip3 1.23m}]
    list [near [printed $text trip_mv] {2.64 -2.46 1.23} 0.1] \
        [near [printed $text delay_2mv_us] {3.2 4.1 5.3 6.2 7.4 8.3} 0.02] [undecided $text]
} -result {{2.64 -2.46 1.23} {3.2 4.1 5.3 6.2 7.4 8.3} {}}

test benches-4.8 {a column whose CMP does not rise within the bracket stops every figure} -body {
    lmap values {{trip2 3.5m} {trip3 -3.5m}} {
        set text [simulate delay benches_delay.sp $values]
        list [regexp -all -inline -line {^column \d: CMP does not rise.*$} $text] \
            [lmap name [linsert $decisions end delay_2mv_us] {taken $text $name}]
    }
} -result {{{{column 2: CMP does not rise within 3 mV of y}} {{no rise_2mv_us} {no rise_5mv_us} {no rise_10mv_us} {no fall_2mv_us} {no fall_5mv_us} {no fall_10mv_us} {no delay_2mv_us}}} {{{column 3: CMP does not rise within 3 mV of y}} {{no rise_2mv_us} {no rise_5mv_us} {no rise_10mv_us} {no fall_2mv_us} {no fall_5mv_us} {no fall_10mv_us} {no delay_2mv_us}}}}

test benches-4.9 {a deck without a column's CMP stops every figure} -body {
    set text [simulate delay benches_delay.sp {} Xcolumn2]
    list [regexp -all -inline -line {^column \d: CMP does not rise.*$} $text] \
        [lmap name [linsert $decisions end delay_2mv_us] {taken $text $name}]
} -result {{{column 2: CMP does not rise within 3 mV of y}} {{no rise_2mv_us} {no rise_5mv_us} {no rise_10mv_us} {no fall_2mv_us} {no fall_5mv_us} {no fall_10mv_us} {no delay_2mv_us}}}

# A CMP already high at an edge up never crosses up in its window, so the
# bench reports it as undecided rather than as a zero delay.
test benches-4.10 {a CMP high before its first edge up reads the window, not zero} -body {
    set text [simulate delay benches_delay.sp {held1 1}]
    list [lindex [printed $text rise_2mv_us] 0] [lindex [printed $text delay_2mv_us] 0] \
        [near [lindex [printed $text fall_2mv_us] 0] 4.1 0.02] [undecided $text]
} -result {40 40 4.1 {{1 up}}}

# The prediction check reads the bench through the project's run and
# takes the decisions of its second column. A trip outside the bracket
# leaves no error in the run but no figures, which the reader refuses.
proc reading {values {without {}}} {
    if {[catch {judged delay benches_delay.sp $values $without} text]} {
        return 1
    }
    catch {mapgm::predict::decisions [mapgm::ngspice::figures $text]}
}

test benches-4.11 {the prediction check fails a late or held decision, a trip outside the bracket or no CMP} -body {
    list [reading {}] [reading {rise10_3 40.1u}] [reading {held2 1}] [reading {trip1 -3.5m}] \
        [reading {} Xcolumn3]
} -result {0 1 1 1 1}

cleanupTests
