# ============================================================================
# all.tcl  runs every tcltest file, honouring tests/misses
# ============================================================================

package require Tcl 8.6
package require tcltest 2.5

set testDirectory [file dirname [file normalize [info script]]]
set libDirectory  [file join [file dirname $testDirectory] lib]

# listed misses
#
# Each line of tests/misses is "test-name  reason". A line without a reason
# fails the run, because a miss must say why it is accepted.
proc readMisses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> name reason]} {
            puts "tests/misses:$lineNumber: expected a test name and a reason: $text"
            exit 1
        }
        dict set misses $name $reason
    }
    return $misses
}

# one test file in its own interpreter
#
# The wrapper around tcltest::test notes every outcome by name. Counters of
# tcltest are compared before and after each test because tcltest keeps no
# list of failed names.
proc runFile {path temporary} {
    global libDirectory

    set child [interp create]
    $child eval [list set auto_path $::auto_path]
    $child eval [list lappend auto_path $libDirectory]
    $child hide exit
    $child alias exit apply {{args} {error "test file called exit"}}

    $child eval {
        package require tcltest 2.5
        set ::outcomes {}
        rename ::tcltest::test ::tcltest::OriginalTest
        proc ::tcltest::test {name args} {
            variable numTests
            variable testLevel
            set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
            set code [catch {uplevel 1 [list ::tcltest::OriginalTest $name {*}$args]} result options]
            if {$testLevel == 0} {
                lassign $before passed failed skipped
                if {$numTests(Failed) > $failed} {
                    lappend ::outcomes $name failed
                } elseif {$numTests(Skipped) > $skipped} {
                    lappend ::outcomes $name skipped
                } elseif {$numTests(Passed) > $passed} {
                    lappend ::outcomes $name passed
                }
            }
            return -options $options $result
        }
    }
    $child eval [list tcltest::configure -testdir [file dirname $path] -tmpdir $temporary]

    set loaded [expr {![catch {$child eval [list source $path]} message]}]
    set outcomes [$child eval {set ::outcomes}]
    interp delete $child
    if {!$loaded} {
        return [list $outcomes $message]
    }
    return [list $outcomes ""]
}

# run
set misses [readMisses [file join $testDirectory misses]]
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    mapgm-tcltest-[pid]]
file delete -force $temporary
file mkdir $temporary

set outcomes {}
set loadErrors {}
foreach path [lsort [glob -nocomplain -directory $testDirectory *.test]] {
    lassign [runFile $path $temporary] fileOutcomes message
    lappend outcomes {*}$fileOutcomes
    if {$message ne ""} {
        puts "load error: [file tail $path]: $message"
        lappend loadErrors [file tail $path]
    }
}
file delete -force $temporary

# tally
set passed 0
set failed 0
set knownMisses 0
set seen {}
foreach {name outcome} $outcomes {
    if {![dict exists $seen $name] || $outcome ne "passed"} {
        dict set seen $name $outcome
    }
}
dict for {name outcome} $seen {
    if {[dict exists $misses $name]} {
        if {$outcome eq "passed"} {
            puts "listed miss now passes: $name"
            incr passed
        } else {
            puts "known miss: $name [dict get $misses $name]"
            incr knownMisses
        }
        continue
    }
    switch -- $outcome {
        passed  {incr passed}
        failed  {incr failed; puts "failed: $name"}
        skipped {incr failed; puts "skipped, counted as failed: $name"}
    }
}
set staleMisses 0
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "listed miss not run: $name"
        incr staleMisses
    }
}

puts "known misses: $knownMisses"
puts "total: $passed passed, $failed failed"
if {$failed || $staleMisses || [llength $loadErrors] || $passed + $knownMisses == 0} {
    exit 1
}
exit 0
