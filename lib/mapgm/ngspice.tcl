# ============================================================================
# ngspice.tcl  bench decks, batch runs and printed figures
# ============================================================================

namespace eval mapgm::ngspice {
    namespace export corners corner deck run figures values

    # The default gmin puts a picoampere across every junction, as large
    # as the pump current, so every deck carries these options.
    variable options "gmin=1e-15 abstol=1e-15"
}

# ----------------------------------------------------------------------------
# Sign-off corners
# ----------------------------------------------------------------------------

# [[corner]] tables of a limits file, as a dict name -> {process temp vdd}
proc mapgm::ngspice::corners {path} {
    set lines [mapgm::lines $path specification {MAPGM NGSPICE SPEC}]

    set found {}
    set table ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $text -> name]} {
            if {$table eq "corner"} {
                set found [Corner $found $entry $path]
            }
            set table [string trim $name]
            set entry {}
            continue
        }
        if {$table ne "corner"} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            return -code error -errorcode [list MAPGM NGSPICE SPEC $path $number] \
                "$path line $number: cannot read \"$text\""
        }
        dict set entry $key [string trim $value "\" "]
    }
    if {$table eq "corner"} {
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
    dict set found [dict get $entry name] [dict create \
        process [dict get $entry process] \
        temp    [dict get $entry temp] \
        vdd     [dict get $entry vdd]]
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

# A bench with the kit library at the corner's process, its temperature,
# the supply as the bench's vdd parameter, and the cell netlists.
proc mapgm::ngspice::deck {bench corner netlists} {
    variable options

    set lines [mapgm::lines $bench bench {MAPGM NGSPICE BENCH}]

    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index $title 0] in {* .}} {
        return -code error -errorcode [list MAPGM NGSPICE BENCH $bench] \
            "bench $bench has no title line"
    }

    set header [list $title \
        ".lib [mapgm::kit::library] [dict get $corner process]" \
        ".option $options" \
        ".temp [dict get $corner temp]"]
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
# failed measure or a missing output fails the run.
proc mapgm::ngspice::run {deck folder} {
    if {[auto_execok ngspice] eq ""} {
        return -code error -errorcode {MAPGM NGSPICE TOOL} \
            "ngspice is not on PATH"
    }
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set output [file join $folder output.txt]
    set failed [catch {exec ngspice -b $path >& $output << ""} message]
    if {[llength $saved]} {
        set ::env(OMP_NUM_THREADS) [lindex $saved 1]
    } else {
        unset ::env(OMP_NUM_THREADS)
    }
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
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|failed|no such vector|simulation interrupted} $line]} {
            return -code error -errorcode [list MAPGM NGSPICE RUN $folder] \
                "ngspice in $folder: [string trim $line]"
        }
    }
    return $text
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
