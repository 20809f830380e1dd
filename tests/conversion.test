# ============================================================================
# conversion.test  staircase and control block of the conversion bench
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

proc wrong {values {without {}}} {
    printed [simulate conversion benches_conversion.sp $values $without] wrong_bits
}

# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

proc generated {} {
    split [string trimright [exec [info nameofexecutable] [file join $::root benches staircase.tcl]] \n] \n
}

test conversion-1.1 {the deck's staircase and LSB lines are the generator's output} -body {
    set lines [split [readFile [file join $root benches conversion.sp]] \n]
    set begin [lsearch -glob $lines "* begin of the output of benches/staircase.tcl*"]
    set end   [lsearch -exact $lines "* end of the output of benches/staircase.tcl"]
    if {$begin < 0 || $end < $begin} {
        error "benches/conversion.sp has no marked output of the generator"
    }
    expr {[lrange $lines $begin+1 $end-1] eq [generated]}
} -result 1

test conversion-1.2 {the staircase climbs 68 codes from 0.46875 to 1.515625 V, LSB k mod 2} -body {
    set levels {}
    set high {}
    set low {}
    set source ""
    foreach line [generated] {
        if {[regexp {^(V\S+)} $line -> name]} {
            set source $name
        } elseif {[regexp {^\+\s+\{start\+(\d+)\*tcode\+tstep\}\s+([^\s)]+)\s+\S} $line -> k value]} {
            switch $source {
                Vstair   {lappend levels $k $value}
                Vlsbhigh {lappend high $value}
                Vlsblow  {lappend low $value}
            }
        }
    }
    list [llength $levels] [lrange $levels 0 1] [lrange $levels end-1 end] \
        [lrange $high 0 2] [lindex $high 67] [expr {$high eq $low}]
} -result {136 {0 0.468750} {67 1.515625} {0 {{vdd}} 0} {{vdd}} 1}

test conversion-1.3 {the staircase rests below code 0 and LSB at its two rest levels} -body {
    lmap line [generated] {
        if {[string index $line 0] eq "+" && ![string match *) $line]} {
            continue
        }
        regsub -all {\s+} $line " "
    }
} -result {{Vstair stair 0 PWL(0 {rest} {start} {rest}} {+ {start+68*tcode+tstep} {rest})}\
    {Vlsbhigh lsbhigh 0 PWL(0 {vdd} {start} {vdd}} {+ {start+68*tcode+tstep} {vdd})}\
    {Vlsblow lsblow 0 PWL(0 0 {start} 0} {+ {start+68*tcode+tstep} 0)}}

# ----------------------------------------------------------------------------
# Control block, wrong bits
# ----------------------------------------------------------------------------

# The bisection reads each planted trip to within 0.02 mV.
test conversion-2.1 {every column right counts no wrong bit} -body {
    set text [simulate conversion benches_conversion.sp {}]
    set read [lmap trip [printed $text trip_mv] planted {0.05 -0.15 0.55 -0.05 0.05 -0.05} {
        expr {abs($trip - $planted) < 0.02}
    }]
    list $read {*}[lmap name {expected polb capture_code wrong_bits} {printed $text $name}]
} -result {{1 1 1 1 1 1} {0 2 0 2 0 2} {0 1 0 1 0 1} {2 3 4 35 66 67} 0}

test conversion-2.2 {the project's run takes a conversion with every column right} -body {
    taken [judged conversion benches_conversion.sp {}] wrong_bits
} -result {wrong_bits = 0}

test conversion-2.3 {a bit that differs from the expected one is one wrong bit, two are two} -body {
    list [wrong {polb1 1.8}] [wrong {polb5 1.8}] [wrong {polb1 1.8 polb3 1.8}]
} -result {1 1 2}

test conversion-2.4 {either bit is right where the expected bit is either} -body {
    list [wrong {polb2 0}] [wrong {polb4 0 polb6 0}]
} -result {0 0}

test conversion-2.5 {a POLB that changes at the return to rest or during the pump strobe is wrong} -body {
    list [wrong {pumped3 1.8}] [wrong {held3 1.8}] [wrong {pumped2 0}] [wrong {held2 0}] \
        [wrong {held3 1.8 pumped3 1.8}]
} -result {1 1 1 1 1}

test conversion-2.6 {a POLB at mid-supply is wrong at each of its three readings} -body {
    list [wrong {rested5 0.9}] [wrong {held5 0.9}] [wrong {pumped5 0.9}] [wrong {rested2 0.9}]
} -result {1 1 1 1}

test conversion-2.7 {a POLB 10 mV either side of 0.2 and 0.8 of the supply} -body {
    list [wrong {rested5 0.35}] [wrong {rested5 0.37}] [wrong {rested2 1.45}] [wrong {rested2 1.43}]
} -result {0 1 0 1}

# Code 2 lies 3 mV above y1, so a trip of 1.05 mV, read as 1.035 mV, leaves
# 1.965 mV to the code, and 0.95 mV, read as 0.920 mV, leaves 2.080 mV.
# Code 3 lies at y3, so a trip of -1.95 mV, read as -1.934 mV, puts it
# 1.934 mV above y3 plus the trip, and -2.05 mV, read as -2.051 mV, 2.051 mV.
test conversion-2.8 {the bit of the next code is right within 2 mV of the code and wrong past it} -body {
    set settings {
        1 {polb1 1.8 trip1 1.05m}
        1 {polb1 1.8 trip1 0.95m}
        1 {polb1 0 trip1 1.05m}
        1 {polb1 0 trip1 0.95m}
        3 {polb3 0 trip3 -1.95m}
        3 {polb3 0 trip3 -2.05m}
        3 {polb3 1.8 trip3 -1.95m}
        3 {polb3 1.8 trip3 -2.05m}
    }
    lmap {column values} $settings {
        set text [simulate conversion benches_conversion.sp $values]
        list [lindex [printed $text expected] $column-1] [printed $text wrong_bits]
    }
} -result {{2 0} {0 1} {2 0} {0 0} {2 0} {1 1} {2 0} {1 0}}

test conversion-2.9 {a cell above code 67 keeps the preset 1, and one that lost it is wrong} -body {
    set held [simulate conversion benches_conversion.sp {y6 1.52 capture6 200 polb6 1.8}]
    set lost [simulate conversion benches_conversion.sp {y6 1.52 capture6 200 polb6 0}]
    list [lindex [printed $held expected] end] [printed $held wrong_bits] [printed $lost wrong_bits] \
        [llength [printed $held capture_code]]
} -result {1 0 1 5}

# A comparator that has not decided by the end of code 67 sees no later
# code, so the only right bit is 1, from code 67 or from the preset.
test conversion-2.10 {within 2 mV below code 67 only the 1 is right} -body {
    set one  [simulate conversion benches_conversion.sp {y6 1.515 trip6 0.05m polb6 1.8}]
    set zero [simulate conversion benches_conversion.sp {y6 1.515 trip6 0.05m polb6 0}]
    list [lindex [printed $one expected] end] [printed $one wrong_bits] [printed $zero wrong_bits]
} -result {1 0 1}

test conversion-2.11 {CMP already high before the first code is wrong} -body {
    list [wrong {early4 1}] [wrong {early1 1 early6 1}]
} -result {1 2}

# The bench takes a change of POLB in the code in which CMP rises, up to
# 5 us after the rise, as its capture. The planted codes last 1 us.
test conversion-2.12 {a POLB that changes away from CMP's rise is wrong, within its code it is not} -body {
    list [wrong {lag1 10u}] [wrong {lag5 -1.5u}] [wrong {lag1 3u}] [wrong {lag5 -0.2u}]
} -result {1 1 0 0}

# ----------------------------------------------------------------------------
# Control block, missing readings and garbled input
# ----------------------------------------------------------------------------

test conversion-3.1 {a column whose CMP does not rise in the bracket has no trip and is wrong} -body {
    lmap values {{trip2 1} {trip2 -1}} {
        set text [simulate conversion benches_conversion.sp $values]
        list [llength [printed $text trip_mv]] [llength [printed $text expected]] \
            [taken $text wrong_bits] [string match "*column 2: CMP does not rise within*" $text]
    }
} -result {{5 5 {wrong_bits = 1} 1} {5 5 {wrong_bits = 1} 1}}

test conversion-3.2 {a column without its comparator and POLB is wrong, and the project's run fails} -body {
    set text [simulate conversion benches_conversion.sp {} X4]
    list [llength [printed $text trip_mv]] [taken $text wrong_bits] \
        [catch {judged conversion benches_conversion.sp {} X4}]
} -result {5 {wrong_bits = 1} 1}

test conversion-3.3 {a transient that stops before the last reading counts every column} -body {
    set text [simulate conversion benches_conversion.sp {tend 100u}]
    list [taken $text wrong_bits] [llength [printed $text polb]] \
        [string match "*the conversion did not run to its end*" $text]
} -result {{wrong_bits = 6} 0 1}

test conversion-3.4 {a garbled level stops ngspice before any figure} -body {
    set failed [catch {simulate conversion benches_conversion.sp {y3 garbled}} message]
    list $failed [taken $message wrong_bits] [catch {judged conversion benches_conversion.sp {y3 garbled}}]
} -result {1 {no wrong_bits} 1}

test conversion-3.5 {a garbled trip stops ngspice before any figure} -body {
    set failed [catch {simulate conversion benches_conversion.sp {trip5 {0.05m*}}} message]
    list $failed [taken $message wrong_bits]
} -result {1 {no wrong_bits}}

cleanupTests
