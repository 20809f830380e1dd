# ============================================================================
# ngspice.tcl  bench decks, batch runs and printed figures
# ============================================================================

namespace eval mapgm::ngspice {
    namespace export entries corners corner header deck init run batch cores figures values

    # The default gmin puts a picoampere across every junction, as large
    # as the pump current, so every deck carries these options.
    variable options "gmin=1e-15 abstol=1e-15"
}

# ----------------------------------------------------------------------------
# Sign-off corners
# ----------------------------------------------------------------------------

# Entries of one kind of [[table]] in a limits file, each a dict of its
# keys, in order. A line that is no assignment fails by its number.
proc mapgm::ngspice::entries {path kind} {
    set lines [mapgm::lines $path specification {MAPGM NGSPICE SPEC}]

    set found {}
    set table ""
    set entry {}
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $text -> name]} {
            if {$table eq $kind} {
                lappend found $entry
            }
            set table [string trim $name]
            set entry {}
            continue
        }
        if {$table ne $kind} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            return -code error -errorcode [list MAPGM NGSPICE SPEC $path $number] \
                "$path line $number: cannot read \"$text\""
        }
        dict set entry $key [string trim $value "\" "]
    }
    return $found
}

# [[corner]] tables of a limits file, as a dict name -> {process temp vdd passive}
proc mapgm::ngspice::corners {path} {
    set found {}
    foreach entry [entries $path corner] {
        set found [Corner $found $entry $path]
    }
    if {![dict size $found]} {
        return -code error -errorcode [list MAPGM NGSPICE SPEC $path] \
            "$path has no \[\[corner\]\] table"
    }
    return $found
}

proc mapgm::ngspice::Corner {found entry path} {
    foreach key {name process temp vdd} {
        if {![dict exists $entry $key]} {
            return -code error -errorcode [list MAPGM NGSPICE SPEC $path] \
                "$path: a corner has no $key"
        }
    }
    mapgm::kit::corner [dict get $entry process]
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $entry $key]]} {
            return -code error -errorcode [list MAPGM NGSPICE SPEC $path] \
                "$path: corner [dict get $entry name] has $key \"[dict get $entry $key]\""
        }
    }
    # the kit moves resistors and capacitors together
    set res [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
    set cap [expr {[dict exists $entry cap] ? [dict get $entry cap] : "typ"}]
    if {$res ne $cap || $res ni {typ high low}} {
        return -code error -errorcode [list MAPGM NGSPICE SPEC $path] \
            "$path: corner [dict get $entry name] has res $res and cap $cap;\
             the kit takes both typ, both high or both low"
    }
    set passive $res
    dict set found [dict get $entry name] [dict create \
        process [dict get $entry process] \
        temp    [dict get $entry temp] \
        vdd     [dict get $entry vdd] \
        passive $passive]
    return $found
}

proc mapgm::ngspice::corner {corners name} {
    if {![dict exists $corners $name]} {
        return -code error -errorcode [list MAPGM NGSPICE CORNER $name] \
            "unknown sign-off corner $name: the specification has [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Kit library, options and temperature. The kit pairs its high and low
# passive corners with typical devices only, so for those the section is
# written out with the resistor and capacitor files swapped.
proc mapgm::ngspice::header {section temp {passive typ}} {
    variable options

    if {$passive eq "typ"} {
        set models [list ".lib [mapgm::kit::library] $section"]
    } else {
        set models [Passive $section $passive]
    }
    return [list {*}$models ".option $options" ".temp $temp"]
}

proc mapgm::ngspice::Passive {section passive} {
    if {$passive ni {high low}} {
        return -code error -errorcode [list MAPGM NGSPICE PASSIVE $passive] \
            "passive corner $passive is none of typ, high, low"
    }
    set library [mapgm::kit::library]
    set folder [file dirname $library]
    set lines {}
    set inside 0
    foreach line [mapgm::lines $library "model library" {MAPGM NGSPICE LIBRARY}] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $section && [llength $words] == 2} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            break
        }
        if {[lindex $words 0] eq ".include"} {
            set path [file join $folder [string trim [lindex $words 1] {"'}]]
            set path [string map [list res_nom res_$passive cap_nom cap_$passive \
                res_typical__cap_typical res_${passive}__cap_$passive] $path]
            lappend lines ".include $path"
        } elseif {[string index [lindex $words 0] 0] eq "."} {
            lappend lines [string trim $line]
        }
    }
    if {![llength [lsearch -all -glob $lines "*cap_$passive*"]]} {
        return -code error -errorcode [list MAPGM NGSPICE LIBRARY $section] \
            "section $section of $library names no passive corner to replace"
    }
    foreach line $lines {
        if {[string match ".include *" $line] && ![file exists [lindex $line 1]]} {
            return -code error -errorcode [list MAPGM NGSPICE LIBRARY $section] \
                "section $section with $passive passives needs [lindex $line 1], which does not exist"
        }
    }
    return $lines
}

# A bench with the kit library at the corner's process, its temperature,
# the supply as the bench's vdd parameter, and the cell netlists. A seed
# takes the mismatch section and draws that sample.
proc mapgm::ngspice::deck {bench corner netlists {seed ""}} {
    set lines [mapgm::lines $bench bench {MAPGM NGSPICE BENCH}]

    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index $title 0] in {* .}} {
        return -code error -errorcode [list MAPGM NGSPICE BENCH $bench] \
            "bench $bench has no title line"
    }

    set passive [expr {[dict exists $corner passive] ? [dict get $corner passive] : "typ"}]
    set section [dict get $corner process]
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            return -code error -errorcode [list MAPGM NGSPICE SEED $seed] \
                "a mismatch seed is a whole number from 1, not \"$seed\""
        }
        set section ${section}_mm
    }
    set header [list $title {*}[header $section [dict get $corner temp] $passive]]
    if {$seed ne ""} {
        lappend header ".option seed=$seed"
    }
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            return -code error -errorcode [list MAPGM NGSPICE NETLIST $netlist] \
                "netlist $netlist does not exist"
        }
        lappend header ".include [file normalize $netlist]"
    }

    set supplied 0
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd = [dict get $corner vdd]"
            set supplied 1
        }
        lappend body $line
    }
    if {!$supplied} {
        return -code error -errorcode [list MAPGM NGSPICE BENCH $bench] \
            "bench $bench sets no .param vdd for the supply"
    }
    return [join [concat $header $body] \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One batch run in its own folder and on one thread. An ngspice error, a
# failed measure or a missing output fails the run. ngspice starts in the
# run folder, because the kit's models write bsim4v5.out where it starts.
proc mapgm::ngspice::run {deck folder} {
    Tool
    set path [Write $deck $folder]
    set output [file join $folder output.txt]

    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path >& $output << ""} message]
    cd $here
    if {[llength $saved]} {
        set ::env(OMP_NUM_THREADS) [lindex $saved 1]
    } else {
        unset ::env(OMP_NUM_THREADS)
    }
    return [Judge $folder $failed $message]
}

proc mapgm::ngspice::Tool {} {
    if {[auto_execok ngspice] eq ""} {
        return -code error -errorcode {MAPGM NGSPICE TOOL} \
            "ngspice is not on PATH"
    }
}

proc mapgm::ngspice::Write {deck folder} {
    init $folder
    set path [file normalize [file join $folder deck.sp]]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

# One thread per run. ngspice sets its own OpenMP thread count from its
# num_threads variable, two by default, and ignores OMP_NUM_THREADS. Two
# runs on two cores then took five times as long, so every run folder
# gets a .spiceinit that sets it to one; ngspice reads it where it starts.
proc mapgm::ngspice::init {folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

# output of a finished run, or the reason it failed
proc mapgm::ngspice::Judge {folder failed message} {
    set output [file join $folder output.txt]
    if {![file exists $output]} {
        return -code error -errorcode [list MAPGM NGSPICE RUN $folder] \
            "ngspice wrote nothing in $folder"
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    if {$failed} {
        return -code error -errorcode [list MAPGM NGSPICE RUN $folder] \
            "ngspice failed in $folder: [string trim $message]"
    }
    # ngspice 45 reports a missing vector only as a warning. A failed step
    # of gmin or source stepping is no failure when a later step completes
    # the operating point.
    set lines [split $text \n]
    set number -1
    foreach line $lines {
        incr number
        if {[regexp {^Warning: (Dynamic gmin|Gmin|Source) stepping failed} $line]
                && [lsearch -regexp [lrange $lines $number end] {stepping completed}] >= 0} {
            continue
        }
        if {[regexp -nocase {^\s*error|failed|no such vector|is not available|simulation interrupted} $line]} {
            return -code error -errorcode [list MAPGM NGSPICE RUN $folder] \
                "ngspice in $folder: [string trim $line]"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Batch of runs
# ----------------------------------------------------------------------------

# Cores to use: MAPGM_CORES if set, else the cores this process may run
# on. nproc reports OMP_NUM_THREADS in their place when it is set, and
# signoff sets it to 1 for the commands it runs, so it is left out; each
# ngspice run is held to one thread by its own .spiceinit.
proc mapgm::ngspice::cores {} {
    if {[info exists ::env(MAPGM_CORES)] && $::env(MAPGM_CORES) ne ""} {
        set count $::env(MAPGM_CORES)
        if {![string is integer -strict $count] || $count < 1} {
            return -code error -errorcode [list MAPGM NGSPICE CORES $count] \
                "MAPGM_CORES is \"$count\", not a positive whole number"
        }
        return $count
    }
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Runs a list of {name deck folder} jobs, as many at once as there are
# cores, each on one thread, and prints a line as each one ends. Returns
# a dict name -> output text. Every run is waited for before a failure is
# raised, so that the error lists all of them. A command prefix given as
# then is called with the name and output of each run that passes, while
# the later runs go on, and an error it raises fails that run.
proc mapgm::ngspice::batch {jobs {cores ""} {then ""}} {
    variable Batch

    Tool
    if {$cores eq ""} {
        set cores [cores]
    }
    set names {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            return -code error -errorcode {MAPGM NGSPICE BATCH} \
                "a batch job is {name deck folder}, not \"$job\""
        }
        set name [lindex $job 0]
        if {$name in $names} {
            return -code error -errorcode [list MAPGM NGSPICE BATCH $name] \
                "batch job $name is given twice"
        }
        lappend names $name
    }

    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    array unset Batch
    set Batch(queue) $jobs
    set Batch(running) 0
    set Batch(done) 0
    set Batch(total) [llength $jobs]
    set Batch(results) {}
    set Batch(errors) {}
    set Batch(then) $then
    set Batch(passed) {}
    set Batch(started) [clock milliseconds]

    # The next runs start before a passed run is handed on, so that they
    # go on while the command works.
    while {[llength $Batch(queue)] || $Batch(running) || [llength $Batch(passed)]} {
        while {$Batch(running) < $cores && [llength $Batch(queue)]} {
            set job [lindex $Batch(queue) 0]
            set Batch(queue) [lrange $Batch(queue) 1 end]
            Start {*}$job
        }
        if {[llength $Batch(passed)]} {
            set Batch(passed) [lassign $Batch(passed) name text]
            if {[catch {uplevel #0 [list {*}$then $name $text]} reason]} {
                dict unset Batch(results) $name
                lappend Batch(errors) "$name: $reason"
            }
            continue
        }
        vwait [namespace current]::Batch(running)
    }

    if {[llength $saved]} {
        set ::env(OMP_NUM_THREADS) [lindex $saved 1]
    } else {
        unset ::env(OMP_NUM_THREADS)
    }
    set results $Batch(results)
    set errors $Batch(errors)
    array unset Batch
    if {[llength $errors]} {
        return -code error -errorcode {MAPGM NGSPICE BATCH} \
            "[llength $errors] of [llength $jobs] runs failed:\n[join $errors \n]"
    }
    return $results
}

proc mapgm::ngspice::Start {name deck folder} {
    variable Batch

    set path [Write $deck $folder]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $path << "" 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set Batch(text,$channel) ""
    fileevent $channel readable [list [namespace current]::Finish $channel $name $folder [clock milliseconds]]
    incr Batch(running)
}

# The output is read as it comes, so that a full pipe never stalls a run,
# and written to the run folder when the run ends.
proc mapgm::ngspice::Finish {channel name folder started} {
    variable Batch

    append Batch(text,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set output [open [file join $folder output.txt] w]
    puts -nonewline $output $Batch(text,$channel)
    close $output
    unset Batch(text,$channel)

    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    incr Batch(done)
    if {[catch {Judge $folder $failed $message} text]} {
        lappend Batch(errors) $text
        set state failed
    } else {
        dict set Batch(results) $name $text
        if {$Batch(then) ne ""} {
            lappend Batch(passed) $name $text
        }
        set state done
    }
    puts [format "%s %s in %.1f s (%d of %d)" $name $state $seconds $Batch(done) $Batch(total)]
    flush stdout
    incr Batch(running) -1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Every "name = number" line, in order, as a list of name value pairs. A
# line that names a figure but holds no number fails, since it would
# otherwise read as a missing value.
proc mapgm::ngspice::figures {text} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![Finite $value]} {
            return -code error -errorcode [list MAPGM NGSPICE FIGURE $name] \
                "output line $number: figure $name has no number (\"$value\")"
        }
        lappend found $name $value
    }
    return $found
}

# a finite number, so that nan and inf fail as unreadable
proc mapgm::ngspice::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# all values printed under one name
proc mapgm::ngspice::values {figures name} {
    set found {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        return -code error -errorcode [list MAPGM NGSPICE MISSING $name] \
            "the output prints no figure $name"
    }
    return $found
}
