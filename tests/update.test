# ============================================================================
# update.test  control block of the update bench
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

# A printed value within 1e-3 of its hand value shows as the hand value,
# any other as printed. The floor of 1e-6 lets a printed 0 or -0 match a
# hand 0.
proc near {values hands} {
    if {[llength $values] != [llength $hands]} {
        return "[llength $values] values, not [llength $hands]: $values"
    }
    lmap value $values hand $hands {
        if {![mapgm::ngspice::Finite $value]} {
            set value
        } elseif {abs($value - $hand) <= max(1e-3 * abs($hand), 1e-6)} {
            set hand
        } else {
            set value
        }
    }
}

# levels the bench names as missing a reading
proc missing {text} {
    lmap {line level} [regexp -all -inline -line {^level (\d+): a reading is missing} $text] {
        set level
    }
}

proc planted {values {without {}}} {
    simulate update update_planted.sp $values $without
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

test update-1.1 {steps of 5 mV without drift print as 5 mV and 0 % at both levels} -body {
    set text [planted {}]
    list [near [printed $text single_up_mv] {5 5}] \
        [near [printed $text single_down_mv] {5 5}] \
        [near [printed $text single_asymmetry_pct] {0 0}] \
        [near [printed $text repeat_up_mv] {5 5 5 5 5 5}] \
        [near [printed $text repeat_down_mv] {5 5 5 5 5 5}] \
        [near [printed $text repeat_asymmetry_pct] {0 0 0 0 0 0}] \
        [missing $text] [printed $text missing_readings]
} -result {{5 5} {5 5} {0 0} {5 5 5 5 5 5} {5 5 5 5 5 5} {0 0 0 0 0 0} {} 0}

# y in V of every cell at tstart, tnext1, tnext2 and tread
set hand {
    hu1_0 0.5  hu1_1 0.499   hu1_2 0.498   hu1_3 0.496
    hd1_0 0.5  hd1_1 0.5015  hd1_2 0.503   hd1_3 0.506
    su1_0 0.5  su1_1 0.5040  su1_2 0.5036  su1_3 0.5032
    sd1_0 0.5  sd1_1 0.4990  sd1_2 0.4994  sd1_3 0.4998
    ru1_0 0.5  ru1_1 0.5045  ru1_2 0.5080  ru1_3 0.5130
    rd1_0 0.5  rd1_1 0.4975  rd1_2 0.4960  rd1_3 0.4950
    hu2_0 1.5  hu2_1 1.497   hu2_2 1.494   hu2_3 1.490
    hd2_0 1.5  hd2_1 1.501   hd2_2 1.502   hd2_3 1.504
    su2_0 1.5  su2_1 1.4990  su2_2 1.4982  su2_3 1.4975
    sd2_0 1.5  sd2_1 1.5030  sd2_2 1.5020  sd2_3 1.5010
    ru2_0 1.5  ru2_1 1.4995  ru2_2 1.4985  ru2_3 1.4980
    rd2_0 1.5  rd2_1 1.4970  rd2_2 1.4950  rd2_3 1.4925
}

# hand figures in mV and %
#
#   level 1  single up    (503.2 - 500.0) - (496.0 - 500.0)       7.2
#            single down  (500.0 - 499.8) + (506.0 - 500.0)       6.2
#            asymmetry    1.0 / 6.7                               14.925
#            repeat up    (504.5 - 500.0) - (499.0 - 500.0)       5.5
#                         (508.0 - 504.5) - (498.0 - 499.0)       4.5
#                         (513.0 - 508.0) - (496.0 - 498.0)       7.0
#            repeat down  (500.0 - 497.5) + (501.5 - 500.0)       4.0
#                         (497.5 - 496.0) + (503.0 - 501.5)       3.0
#                         (496.0 - 495.0) + (506.0 - 503.0)       4.0
#            asymmetry    1.5 / 4.75, 1.5 / 3.75, 3.0 / 5.5       31.579 40 54.545
#
#   level 2  single up    (1497.5 - 1500.0) - (1490.0 - 1500.0)   7.5
#            single down  (1500.0 - 1501.0) + (1504.0 - 1500.0)   3.0
#            asymmetry    4.5 / 5.25                              85.714
#            repeat up    (1499.5 - 1500.0) - (1497.0 - 1500.0)   2.5
#                         (1498.5 - 1499.5) - (1494.0 - 1497.0)   2.0
#                         (1498.0 - 1498.5) - (1490.0 - 1494.0)   3.5
#            repeat down  (1500.0 - 1497.0) + (1501.0 - 1500.0)   4.0
#                         (1497.0 - 1495.0) + (1502.0 - 1501.0)   3.0
#                         (1495.0 - 1492.5) + (1504.0 - 1502.0)   4.5
#            asymmetry    1.5 / 3.25, 1.0 / 2.5, 1.0 / 4.0        46.154 40 25
#
# The held twins drift apart on purpose. With the drift added instead of
# subtracted, level 1 reads 7.2 mV up as -0.8 and 6.2 mV down as -5.8;
# with the twin of the other POLB, as -2.8 and -3.8. Readings of the
# single cells at tnext1 and tnext2 must not enter.
test update-1.2 {figures of drifting twins agree with the hand calculation} -body {
    set text [planted $hand]
    list [near [printed $text single_up_mv] {7.2 7.5}] \
        [near [printed $text single_down_mv] {6.2 3.0}] \
        [near [printed $text single_asymmetry_pct] {14.925 85.714}] \
        [near [printed $text repeat_up_mv] {5.5 4.5 7.0 2.5 2.0 3.5}] \
        [near [printed $text repeat_down_mv] {4.0 3.0 4.0 4.0 3.0 4.5}] \
        [near [printed $text repeat_asymmetry_pct] {31.579 40 54.545 46.154 40 25}] \
        [printed $text missing_readings]
} -result {{7.2 7.5} {6.2 3.0} {14.925 85.714} {5.5 4.5 7.0 2.5 2.0 3.5} {4.0 3.0 4.0 4.0 3.0 4.5} {31.579 40 54.545 46.154 40 25} 0}

# ----------------------------------------------------------------------------
# Unequal steps in both orders
# ----------------------------------------------------------------------------

# 6 against 4 mV is 2 / 5, or 40 %, either way round.
test update-2.1 {a single up step larger than down and one smaller give the same asymmetry} -body {
    set text [planted {su1_3 0.506 sd1_3 0.496 su2_3 1.504 sd2_3 1.494}]
    list [near [printed $text single_up_mv] {6 4}] \
        [near [printed $text single_down_mv] {4 6}] \
        [near [printed $text single_asymmetry_pct] {40 40}]
} -result {{6 4} {4 6} {40 40}}

test update-2.2 {a repeated up step larger than down and one smaller give the same asymmetry} -body {
    set text [planted {
        ru1_2 0.511 ru1_3 0.515 rd1_2 0.491 rd1_3 0.485
        ru2_2 1.509 ru2_3 1.515 rd2_2 1.489 rd2_3 1.485
    }]
    list [near [printed $text repeat_up_mv] {5 6 4 5 4 6}] \
        [near [printed $text repeat_down_mv] {5 4 6 5 6 4}] \
        [near [printed $text repeat_asymmetry_pct] {0 40 40 0 40 40}]
} -result {{5 6 4 5 4 6} {5 4 6 5 6 4} {0 40 40 0 40 40}}

# ----------------------------------------------------------------------------
# Figures just past their limits
# ----------------------------------------------------------------------------

# 6.5 against 4.8 mV is 1.7 / 5.65, or 30.0885 %, and against 4.81 mV
# 1.69 / 5.655, or 29.8851 %.
test update-3.1 {an asymmetry just over 30 % prints over 30, one just under prints under} -body {
    set text [planted {su1_3 0.5065 sd1_3 0.4952 su2_3 1.5065 sd2_3 1.49519}]
    set values [printed $text single_asymmetry_pct]
    list [near $values {30.0885 29.8851}] [lmap value $values {expr {$value > 30}}]
} -result {{30.0885 29.8851} {1 0}}

# At level 1 the cell rises 8.02 mV while its twin falls 2 mV. At level 2
# the cell falls 10 mV while its twin rises 0.02 mV.
test update-3.2 {a step that drift takes just over 10 mV prints over 10} -body {
    set text [planted {su1_3 0.50802 hu1_3 0.498 sd2_3 1.49 hd2_3 1.50002}]
    set up   [printed $text single_up_mv]
    set down [printed $text single_down_mv]
    list [near $up {10.02 5}] [near $down {5 10.02}] \
        [expr {[lindex $up 0] > 10}] [expr {[lindex $down 1] > 10}]
} -result {{10.02 5} {5 10.02} 1 1}

# ----------------------------------------------------------------------------
# Levels apart
# ----------------------------------------------------------------------------

test update-4.1 {level 2 alone changed leaves level 1's figures and prints level 2's second} -body {
    set before [planted {}]
    set text [planted {
        su2_3 1.507 sd2_3 1.497
        ru2_1 1.506 ru2_2 1.512 ru2_3 1.518
        rd2_1 1.496 rd2_2 1.492 rd2_3 1.488
    }]
    set unchanged {}
    foreach {name count} {
        single_up_mv 1 single_down_mv 1 single_asymmetry_pct 1
        repeat_up_mv 3 repeat_down_mv 3 repeat_asymmetry_pct 3
    } {
        lappend unchanged [expr {[lrange [printed $before $name] 0 $count-1]
            eq [lrange [printed $text $name] 0 $count-1]}]
    }
    list $unchanged \
        [near [printed $text single_up_mv] {5 7}] \
        [near [printed $text single_down_mv] {5 3}] \
        [near [printed $text single_asymmetry_pct] {0 80}] \
        [near [printed $text repeat_up_mv] {5 5 5 6 6 6}] \
        [near [printed $text repeat_down_mv] {5 5 5 4 4 4}] \
        [near [printed $text repeat_asymmetry_pct] {0 0 0 40 40 40}]
} -result {{1 1 1 1 1 1} {5 7} {5 3} {0 80} {5 5 5 6 6 6} {5 5 5 4 4 4} {0 0 0 40 40 40}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test update-5.1 {a deck without xrd2.y counts level 2 missing and prints level 1 alone} -body {
    set text [planted {} Vrd2]
    list [missing $text] [printed $text missing_readings] \
        [near [printed $text single_up_mv] {5}] \
        [near [printed $text repeat_asymmetry_pct] {0 0 0}]
} -result {2 1 5 {0 0 0}}

test update-5.2 {every probed node left out in turn counts its own level once} -body {
    lmap element {Vhu1 Vhd1 Vsu1 Vsd1 Vru1 Vrd1 Vhu2 Vhd2 Vsu2 Vsd2 Vru2 Vrd2} {
        set text [planted {} $element]
        list $element [missing $text] [printed $text missing_readings]
    }
} -result {{Vhu1 1 1} {Vhd1 1 1} {Vsu1 1 1} {Vsd1 1 1} {Vru1 1 1} {Vrd1 1 1} {Vhu2 2 1} {Vhd2 2 1} {Vsu2 2 1} {Vsd2 2 1} {Vru2 2 1} {Vrd2 2 1}}

# The run ends at 4.5 ms, so every measure at tread fails.
test update-5.3 {a reading time past the end of the run counts both levels and prints no figure} -body {
    set text [planted {tread 5m}]
    list [missing $text] [printed $text missing_readings] \
        [printed $text single_up_mv] [printed $text repeat_up_mv]
} -result {{1 2} 2 {} {}}

test update-5.4 {a garbled reading time stops ngspice before any figure} -body {
    set failed [catch {planted {tread garbage}} message]
    list $failed [printed $message single_up_mv] [printed $message missing_readings]
} -result {1 {} {}}

cleanupTests
