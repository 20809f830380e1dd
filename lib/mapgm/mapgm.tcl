# ============================================================================
# mapgm.tcl  package mapgm, loads its modules
# ============================================================================

package require Tcl 8.6

namespace eval mapgm {
    variable home [file dirname [file normalize [info script]]]
}

# Lines of a text file. A file that is missing or unreadable fails with
# its kind and path, under the caller's error code.
proc mapgm::lines {path kind code} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode [list {*}$code $path] \
            "$kind $path does not exist or cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# modules
apply {{home} {
    foreach module {kit sizes netcheck ngspice hand char lut pelgrom store comparator size predict offset} {
        uplevel #0 [list source [file join $home $module.tcl]]
    }
}} $mapgm::home

package provide mapgm 0.1
