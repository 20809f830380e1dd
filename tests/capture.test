# ============================================================================
# capture.test  control block of the capture bench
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

# A figure printed once as a number is one the flow would take; anything
# else is shown as no figure.
proc taken {text name} {
    set values [printed $text $name]
    if {[llength $values] == 1 && [mapgm::ngspice::Finite [lindex $values 0]]} {
        return "$name = [lindex $values 0]"
    }
    return "no $name"
}

proc planted {values {without {}}} {
    simulate capture capture_planted.sp $values $without
}

proc early {values {without {}}} {
    printed [planted $values $without] early_clocks
}

# A deck that lacks an input may stop ngspice or print a count, and only a
# clean count of 0 is wrong.
proc clean {without} {
    if {[catch {planted {} $without} text]} {
        return 0
    }
    expr {[taken $text early_clocks] eq "early_clocks = 0"}
}

# ----------------------------------------------------------------------------
# Clean columns and early clocks
# ----------------------------------------------------------------------------

test capture-1.1 {both columns clocked after the flip in code 3 count no early clock} -body {
    set text [planted {}]
    lmap name {flip_code clock_before_flip polb_at_flip early_clocks} {printed $text $name}
} -result {{3 3} {0 0} {1.8 1.8} 0}

test capture-1.2 {a clock before the flip's code counts its column, in either column or both} -body {
    list [early {extra1 1.8}] [early {extra2 1.8}] [early {extra1 1.8 extra2 1.8}]
} -result {1 1 2}

test capture-1.3 {the early column is the one named} -body {
    set text [planted {extra2 1.8}]
    list [string match "*column 1: the latch is clocked*" $text] \
        [string match "*column 2: the latch is clocked*" $text]
} -result {0 1}

# ----------------------------------------------------------------------------
# Limits of the window
# ----------------------------------------------------------------------------

test capture-2.1 {a clock peak 10 mV under half the supply is not counted, 10 mV over is} -body {
    list [early {extra1 0.89}] [early {extra1 0.91}] [early {extra2 0.89}] [early {extra2 0.91}]
} -result {0 1 0 1}

# ARM rises at 2 us, so tclear lies at 2.2 us. The first pulse is back at
# 0 by 2.15 us and the second starts at 2.25 us.
test capture-2.2 {a clock high that ends before tclear is not counted, one that starts after is} -body {
    list [early {extra1 1.8 onset1 1u width1 1.14u}] [early {extra1 1.8 onset1 2.25u}] \
        [early {extra2 1.8 onset2 1u width2 1.14u}] [early {extra2 1.8 onset2 2.25u}]
} -result {0 1 0 1}

# Code 3 starts at 64 us in column 1 and at 67 us in column 2.
test capture-2.3 {a clock that rises just after the edge of the flip's code is not counted, just before is} -body {
    list [early {extra1 1.8 onset1 64.05u}] [early {extra1 1.8 onset1 63.94u}] \
        [early {extra2 1.8 onset2 67.05u}] [early {extra2 1.8 onset2 66.94u}]
} -result {0 1 0 1}

test capture-2.4 {a POLB 10 mV under half at the flip's edge with no clock is counted apart} -body {
    set counts {}
    foreach values {{held1 0.91} {held1 0.89} {held2 0.91} {held2 0.89}} {
        set text [planted $values]
        lappend counts [printed $text unclocked_changes] [printed $text early_clocks]
    }
    set counts
} -result {0 0 1 0 0 0 1 0}

test capture-2.5 {a POLB that left its preset after an early clock counts once, as early} -body {
    set text [planted {held1 0.5 extra1 1}]
    list [printed $text unclocked_changes] [printed $text early_clocks]
} -result {0 1}

# ----------------------------------------------------------------------------
# Flip as CMP's last rise
# ----------------------------------------------------------------------------

# The first pulse of CMP lasts from 9 to 10 us in code 0 of column 1, and
# from 12 to 13 us in column 2.
test capture-3.1 {a clock at an earlier rise of CMP is counted, as the flip is the last rise} -body {
    set text [planted {pulse1 1.8 extra1 1.8 onset1 9.5u}]
    list [printed $text flip_code] [printed $text early_clocks] \
        [early {pulse2 1.8 extra2 1.8 onset2 12.5u}]
} -result {{3 3} 1 1}

test capture-3.2 {a clock after the last of two rises of CMP is not counted} -body {
    set text [planted {pulse1 1.8 pulse2 1.8}]
    list [printed $text flip_code] [printed $text early_clocks]
} -result {{3 3} 0}

test capture-3.3 {a clock that follows a single rise of CMP is not counted in any code} -body {
    lmap flip {1 3 4} {
        set text [planted [list flip1 $flip flip2 $flip]]
        list [printed $text flip_code] [printed $text early_clocks]
    }
} -result {{{1 1} 0} {{3 3} 0} {{4 4} 0}}

test capture-3.4 {a CMP low at the end counts its column} -body {
    set text [planted {risen1 0}]
    list [printed $text early_clocks] [early {risen2 0}] [early {risen1 0 risen2 0}] \
        [string match "*column 1: CMP is low at the end of the run*" $text]
} -result {1 1 2 1}

test capture-3.5 {a fall of CMP after tread moves no flip} -body {
    list [early {late1 0}] [early {late2 0}]
} -result {0 0}

# ----------------------------------------------------------------------------
# Missing inputs, garbled input and a short run
# ----------------------------------------------------------------------------

test capture-4.1 {a deck without a column's CMP gives no clean count} -body {
    list [clean Vcmp1] [clean Vcmp2]
} -result {0 0}

test capture-4.2 {a deck without a column's latch clock gives no clean count} -body {
    list [clean Vclock1] [clean Vclock2]
} -result {0 0}

test capture-4.3 {a deck without a column's POLB gives no clean count} -body {
    list [clean Vpolb1] [clean Vpolb2]
} -result {0 0}

test capture-4.4 {a garbled parameter stops ngspice before any figure} -body {
    set failed [catch {planted {tend garbage}} message]
    list $failed [taken $message early_clocks]
} -result {1 {no early_clocks}}

# SEL that never rises reads low at tread, as after a transient that
# stopped early.
test capture-4.5 {a run that did not reach its end counts both columns} -body {
    set text [planted {selected 0}]
    list [string match "*the capture run did not reach its end*" $text] \
        [llength [printed $text flip_code]] [printed $text early_clocks]
} -result {1 0 2}

cleanupTests
