# ============================================================================
# agree.test  predictions held against runs of zero
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require mapgm 0.1

# the failure lines of a check, ahead of its table
proc failures {message} {
    set end [string first "\n\n" $message]
    if {$end < 0} {
        set end [string length $message]
    }
    lrange [split [string range $message 0 $end-1] \n] 1 end
}

# a single prediction
test agree-1.1 {a run of 0 gives no ratio} -body {
    mapgm::predict::agree 1.0 0 0.25
} -returnCodes error -errorCode {MAPGM PREDICT VALUE} -result {the run gives 0, so no ratio exists}

test agree-1.2 {a run of 0 written as 0.0, -0 or 0e0 gives no ratio either} -body {
    lmap run {0.0 -0 0e0} {
        list [catch {mapgm::predict::agree 1.0 $run 0.25} message] $message
    }
} -result {{1 {the run gives 0, so no ratio exists}}\
    {1 {the run gives 0, so no ratio exists}}\
    {1 {the run gives 0, so no ratio exists}}}

test agree-1.3 {a run just off 0 on either side gives its ratio} -body {
    list [format %.3f [mapgm::predict::agree 1e-12 1e-12 0.25]] \
        [format %.3f [mapgm::predict::agree -1e-12 -1e-12 0.25]]
} -result {1.000 1.000}

test agree-1.4 {a prediction of 0 disagrees with a run of either sign} -body {
    lmap run {1 -1} {
        list [catch {mapgm::predict::agree 0 $run 0.25} message] [lrange $::errorCode 0 2] $message
    }
} -result {{1 {MAPGM PREDICT DISAGREE} {predicted 0 is 0.000 times the run's 1, outside 1 +- 0.25}}\
    {1 {MAPGM PREDICT DISAGREE} {predicted 0 is -0.000 times the run's -1, outside 1 +- 0.25}}}

test agree-1.5 {a prediction and a run both of 0 give no ratio} -body {
    mapgm::predict::agree 0 0 0.25
} -returnCodes error -errorCode {MAPGM PREDICT VALUE} -result {the run gives 0, so no ratio exists}

test agree-1.6 {a garbled prediction fails} -body {
    mapgm::predict::agree 0x 1.0 0.25
} -returnCodes error -errorCode {MAPGM PREDICT VALUE} -result {"0x" is not a number}

# the comparison table
test agree-2.1 {a row whose run is 0 fails the check by its name alone} -body {
    set rows {{a 1.0 1.1} {{kT/C noise V} 7e-5 0}}
    set failed [catch {mapgm::predict::compare $rows 0.25} message]
    set lines [failures $message]
    list $failed [lrange $::errorCode 0 2] [llength $lines] \
        [string match "*kT/C noise V*: the run gives 0, so no ratio exists" [lindex $lines 0]]
} -result {1 {MAPGM PREDICT FAILED} 1 1}

test agree-2.2 {a row predicted 0 against a run fails the check by name} -body {
    set rows {{a 1.0 1.1} {{offset sigma mV} 0 1.2}}
    set failed [catch {mapgm::predict::compare $rows 0.25} message]
    set lines [failures $message]
    list $failed [llength $lines] \
        [string match "*offset sigma mV*: predicted 0 is 0.000 times the run's 1.2*" [lindex $lines 0]]
} -result {1 1 1}

test agree-2.3 {the table of a failed check still shows the zero run's row} -body {
    catch {mapgm::predict::compare {{a 1.0 1.1} {{kT/C noise V} 7e-5 0}} 0.25} message
    set table [split [string range $message [string first "\n\n" $message]+2 end] \n]
    set row {^kT/C noise V\s+7e-5\s+0\s+-\s+failed: the run gives 0, so no ratio exists$}
    list [llength $table] [regexp $row [lindex $table 2]]
} -result {3 1}

cleanupTests
