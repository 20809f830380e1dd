# ============================================================================
# mapgm.tcl  package mapgm, loads its modules
# ============================================================================

package require Tcl 8.6

namespace eval mapgm {
    variable home [file dirname [file normalize [info script]]]
}

# modules
apply {{home} {
    foreach module {kit sizes netcheck ngspice hand} {
        uplevel #0 [list source [file join $home $module.tcl]]
    }
}} $mapgm::home

package provide mapgm 0.1
