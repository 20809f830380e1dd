# ============================================================================
# ngspice.test  bench decks, sign-off corners and printed figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set cases [file join $here cases]

proc readCase {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# corners
test ngspice-1.1 {the locked specification has the five sign-off corners} -body {
    set corners [mapgm::ngspice::corners [file join $root signoff lvq_column.limits.toml]]
    list [dict keys $corners] [dict get $corners ss_cold] [dict get $corners ff_hot]
} -result {{tt ss_cold ff_hot sf fs} {process ss temp -40 vdd 1.62 passive high} {process ff temp 85 vdd 1.98 passive low}}

test ngspice-1.2 {a small specification gives its corners in order} -body {
    dict keys [mapgm::ngspice::corners [file join $cases spec_good.toml]]
} -result {tt cold}

test ngspice-1.3 {a process outside the kit's five is refused} -body {
    mapgm::ngspice::corners [file join $cases spec_badprocess.toml]
} -returnCodes error -match glob -result {*tx*}

test ngspice-1.4 {a corner line that is no assignment fails by line} -body {
    mapgm::ngspice::corners [file join $cases spec_garbled.toml]
} -returnCodes error -match glob -result {*line 4*}

test ngspice-1.5 {a corner without its supply fails} -body {
    mapgm::ngspice::corners [file join $cases spec_novdd.toml]
} -returnCodes error -match glob -result {*no vdd*}

test ngspice-1.6 {a missing specification fails} -body {
    mapgm::ngspice::corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*does not exist*}

test ngspice-1.7 {an unknown corner name is refused} -body {
    set corners [mapgm::ngspice::corners [file join $cases spec_good.toml]]
    mapgm::ngspice::corner $corners hot
} -returnCodes error -match glob -result {unknown sign-off corner hot*}

# decks
test ngspice-2.1 {a deck takes the corner's process, temperature and supply} -body {
    set corners [mapgm::ngspice::corners [file join $cases spec_good.toml]]
    set deck [mapgm::ngspice::deck [file join $root benches step.sp] \
        [mapgm::ngspice::corner $corners cold] [list [file join $root spice lvq_cell.spice]]]
    set lines [split $deck \n]
    list [string match "lvq step bench*" [lindex $lines 0]] \
        [string match "*sky130.lib.spice ss" [lindex $lines 1]] \
        [lindex $lines 2] [lindex $lines 3] \
        [llength [lsearch -all $lines ".param vdd = 1.62"]]
} -result {1 1 {.option gmin=1e-15 abstol=1e-15} {.temp -40} 1}

test ngspice-2.2 {a bench without a title line is refused} -body {
    mapgm::ngspice::deck [file join $cases bench_notitle.sp] \
        {process tt temp 27 vdd 1.8} {}
} -returnCodes error -match glob -result {*no title line}

test ngspice-2.3 {a bench without a supply parameter is refused} -body {
    mapgm::ngspice::deck [file join $cases bench_novdd.sp] \
        {process tt temp 27 vdd 1.8} {}
} -returnCodes error -match glob -result {*no .param vdd*}

test ngspice-2.4 {a missing netlist is refused} -body {
    mapgm::ngspice::deck [file join $root benches step.sp] \
        {process tt temp 27 vdd 1.8} [list [file join $cases no_such.spice]]
} -returnCodes error -match glob -result {netlist * does not exist}

# figures
test ngspice-3.1 {every figure line is read in order} -body {
    mapgm::ngspice::figures [readCase figures_good.out]
} -result {up_mv 3.41 down_mv 3.35 asymmetry_pct 1.8 up_mv 3.44 down_mv 3.42 asymmetry_pct 0.5}

test ngspice-3.2 {values collects one figure's repeats} -body {
    mapgm::ngspice::values [mapgm::ngspice::figures [readCase figures_good.out]] down_mv
} -result {3.35 3.42}

test ngspice-3.3 {a figure line without a number fails} -body {
    mapgm::ngspice::figures [readCase figures_garbled.out]
} -returnCodes error -match glob -result {*down_mv has no number*}

test ngspice-3.4 {nan is no number} -body {
    mapgm::ngspice::figures [readCase figures_nan.out]
} -returnCodes error -match glob -result {*up_mv has no number*}

test ngspice-3.5 {a figure that is not printed fails} -body {
    mapgm::ngspice::values [mapgm::ngspice::figures [readCase figures_good.out]] droop_mv_per_ms
} -returnCodes error -match glob -result {*no figure droop_mv_per_ms}

# batch of runs
proc tinyDeck {title probe {command {wrdata probe.txt}}} {
    return "$title\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n$command $probe\n.endc\n.end"
}

test ngspice-4.1 {each run of a batch starts in its own folder} -body {
    set folder [makeDirectory batch]
    set results [mapgm::ngspice::batch [list \
        [list one [tinyDeck one v(a)] [file join $folder one]] \
        [list two [tinyDeck two v(a)] [file join $folder two]]] 2]
    set channel [open [file join $folder one .spiceinit]]
    set init [string trim [read $channel]]
    close $channel
    list [lsort [dict keys $results]] \
        [file exists [file join $folder one probe.txt]] \
        [file exists [file join $folder two probe.txt]] $init
} -cleanup {
    removeDirectory batch
} -output {*} -match glob -result {{one two} 1 1 {set num_threads=1}}

test ngspice-4.2 {a missing vector fails the batch and names the run} -body {
    set folder [makeDirectory batch]
    mapgm::ngspice::batch [list \
        [list good [tinyDeck good v(a)] [file join $folder good]] \
        [list bad [tinyDeck bad v(nowhere)] [file join $folder bad]]] 2
} -cleanup {
    removeDirectory batch
} -output {*} -returnCodes error -match glob -result {1 of 2 runs failed:*batch/bad*nowhere}

test ngspice-4.5 {a vector that ngspice only warns about fails too} -body {
    set folder [makeDirectory batch]
    mapgm::ngspice::batch [list [list bad [tinyDeck bad v(nowhere) print] [file join $folder bad]]] 1
} -cleanup {
    removeDirectory batch
} -output {*} -returnCodes error -match glob -result {*vector nowhere is not available*}

test ngspice-4.6 {the command given as then takes each passed run by name, and not a failed one} -setup {
    set ::handed {}
    proc hand {tag name text} {
        set channel [open [file join $::folder $name output.txt]]
        set written [read $channel]
        close $channel
        lappend ::handed [list $tag $name [expr {$text eq $written}]]
    }
} -body {
    set folder [makeDirectory batch]
    catch {
        mapgm::ngspice::batch [list \
            [list one [tinyDeck one v(a)] [file join $folder one]] \
            [list bad [tinyDeck bad v(nowhere)] [file join $folder bad]] \
            [list two [tinyDeck two v(a)] [file join $folder two]]] 1 {hand seen}
    }
    set ::handed
} -cleanup {
    removeDirectory batch
    rename hand {}
} -output {*} -match glob -result {{seen one 1} {seen two 1}}

test ngspice-4.7 {an error of the command given as then fails that run by name and keeps the others} -setup {
    proc refuse {name text} {
        if {$name eq "two"} {
            error "table of $name not written"
        }
    }
} -body {
    set folder [makeDirectory batch]
    list [catch {
        mapgm::ngspice::batch [list \
            [list one [tinyDeck one v(a)] [file join $folder one]] \
            [list two [tinyDeck two v(a)] [file join $folder two]]] 2 refuse
    } message] $message
} -cleanup {
    removeDirectory batch
    rename refuse {}
} -output {*} -match glob -result {1 {1 of 2 runs failed:
two: table of two not written}}

test ngspice-4.3 {a job name given twice is refused} -body {
    mapgm::ngspice::batch {{a deck /tmp/x} {a deck /tmp/y}} 1
} -returnCodes error -result {batch job a is given twice}

test ngspice-4.4 {a core count that is no whole number is refused} -setup {
    set saved [array get ::env MAPGM_CORES]
    set ::env(MAPGM_CORES) two
} -body {
    mapgm::ngspice::cores
} -cleanup {
    unset ::env(MAPGM_CORES)
    array set ::env $saved
} -returnCodes error -match glob -result {MAPGM_CORES is "two"*}

test ngspice-4.6 {a thread limit of one does not cut the cores} -setup {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
} -body {
    expr {[mapgm::ngspice::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result 1

# passive corners
test ngspice-5.1 {a high passive corner swaps the kit's capacitor and resistor files} -body {
    set lines [mapgm::ngspice::header ss -40 high]
    list [llength [lsearch -all $lines "*parameters_cap_high.spice"]] \
        [llength [lsearch -all $lines "*parameters_res_high.spice"]] \
        [llength [lsearch -all $lines "*res_high__cap_high.spice"]] \
        [llength [lsearch -all $lines "*_nom.spice"]] \
        [llength [lsearch -all $lines "*parameters_fet_ss.spice"]] \
        [lindex $lines end]
} -result {1 1 1 0 1 {.temp -40}}

test ngspice-5.2 {a typical corner loads the section as it is} -body {
    lindex [mapgm::ngspice::header tt 27] 0
} -match glob -result {.lib *sky130.lib.spice tt}

test ngspice-5.3 {a passive corner outside the kit's three is refused} -body {
    mapgm::ngspice::header tt 27 worst
} -returnCodes error -match glob -result {passive corner worst*}

test ngspice-5.4 {res and cap apart are refused} -body {
    mapgm::ngspice::corners [file join $cases spec_passive.toml]
} -returnCodes error -match glob -result {*res high and cap low*}

test ngspice-5.5 {a bench deck at ss_cold carries the high capacitors} -body {
    set corners [mapgm::ngspice::corners [file join $root signoff lvq_column.limits.toml]]
    set deck [mapgm::ngspice::deck [file join $root benches step.sp] \
        [mapgm::ngspice::corner $corners ss_cold] {}]
    regexp -line {^\.include \S+parameters_cap_high\.spice$} $deck
} -result 1

# mismatch samples
test ngspice-6.1 {a seed takes the mismatch section and draws its sample} -body {
    set deck [mapgm::ngspice::deck [file join $root benches step.sp] \
        {process tt temp 27 vdd 1.8} {} 7]
    list [regexp -line {^\.lib \S+ tt_mm$} $deck] [regexp -line {^\.option seed=7$} $deck]
} -result {1 1}

test ngspice-6.2 {a seed that is no whole number from 1 is refused} -body {
    mapgm::ngspice::deck [file join $root benches step.sp] {process tt temp 27 vdd 1.8} {} 0
} -returnCodes error -match glob -result {a mismatch seed is a whole number from 1*}

# convergence aids
test ngspice-7.1 {a failed gmin step that a later step completes is no failure} -body {
    set folder [makeDirectory judge]
    set channel [open [file join $folder output.txt] w]
    puts $channel "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nnoise_v = 1e-4"
    close $channel
    string trim [mapgm::ngspice::Judge $folder 0 ""]
} -cleanup {
    removeDirectory judge
} -match glob -result {*noise_v = 1e-4}

test ngspice-7.2 {a failed gmin step with no completion fails} -body {
    set folder [makeDirectory judge]
    set channel [open [file join $folder output.txt] w]
    puts $channel "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed"
    close $channel
    mapgm::ngspice::Judge $folder 0 ""
} -cleanup {
    removeDirectory judge
} -returnCodes error -match glob -result {*Dynamic gmin stepping failed}

cleanupTests
