# ============================================================================
# netcheck.tcl  parse-check decks for the cell netlists
# ============================================================================

namespace eval mapgm::netcheck {
    namespace export pins deck write judge

    variable marker     "netcheck finished"
    variable resistance 1g
}

# subcircuit pins
proc mapgm::netcheck::pins {netlist cell} {
    set lines [mapgm::lines $netlist netlist {MAPGM NETCHECK FILE}]

    # join continuation lines
    set statements {}
    foreach line $lines {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+" && [llength $statements]} {
            lset statements end "[lindex $statements end] [string range $text 1 end]"
        } else {
            lappend statements $text
        }
    }

    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        if {![string equal -nocase [lindex $words 1] $cell]} {
            continue
        }
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                break
            }
            lappend pins $word
        }
        if {![llength $pins]} {
            return -code error -errorcode [list MAPGM NETCHECK PINS $netlist $cell] \
                "netlist $netlist: .subckt $cell has no pins"
        }
        return $pins
    }
    return -code error -errorcode [list MAPGM NETCHECK SUBCKT $netlist $cell] \
        "netlist $netlist has no .subckt $cell"
}

# deck text
#
# Every pin gets its own resistor to ground, so that each node has a DC path
# and the operating point exists whatever the cell does.
# Netlists of the cells that this one instantiates come as others.
proc mapgm::netcheck::deck {cell netlist sizes {corner tt} {others {}}} {
    variable marker
    variable resistance

    set library [mapgm::kit::library]
    set corner  [mapgm::kit::corner $corner]
    mapgm::sizes::read $sizes
    set pins [pins $netlist $cell]

    set text [list \
        "netcheck of $cell" \
        "" \
        ".lib \"$library\" $corner" \
        ".include \"[file normalize $sizes]\"" \
        ".include \"[file normalize $netlist]\""]
    foreach other $others {
        if {![file isfile $other]} {
            return -code error -errorcode [list MAPGM NETCHECK FILE $other] \
                "netlist $other does not exist"
        }
        lappend text ".include \"[file normalize $other]\""
    }
    lappend text \
        ".options gmin=1e-15 abstol=1e-15" \
        "" \
        "xcell [join $pins] $cell"
    set index 0
    foreach pin $pins {
        if {$pin eq "0"} {
            continue
        }
        lappend text "rpin[incr index] $pin 0 $resistance"
    }
    lappend text \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "echo $marker" \
        ".endc" \
        ".end"
    return "[join $text \n]\n"
}

# write deck
proc mapgm::netcheck::write {cell netlist sizes path {corner tt} {others {}}} {
    set text [deck $cell $netlist $sizes $corner $others]
    mapgm::ngspice::init [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# judge ngspice log
proc mapgm::netcheck::judge {log} {
    variable marker

    set lines [mapgm::lines $log "ngspice log" {MAPGM NETCHECK LOG}]

    set lineNumber 0
    set finished 0
    foreach line $lines {
        incr lineNumber
        if {[regexp -nocase {error|fatal|aborted} $line]} {
            return -code error -errorcode [list MAPGM NETCHECK ERROR $log $lineNumber] \
                "$log:$lineNumber: ngspice reported: [string trim $line]"
        }
        if {[string trim $line] eq $marker} {
            set finished 1
        }
    }
    if {!$finished} {
        return -code error -errorcode [list MAPGM NETCHECK UNFINISHED $log] \
            "$log: ngspice did not finish (no \"$marker\" line)"
    }
    return
}
