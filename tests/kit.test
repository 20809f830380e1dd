# ============================================================================
# kit.test  process kit, devices and corners
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require mapgm 0.1

# PDK_ROOT save and restore
proc savePdkRoot {} {
    global savedPdkRoot
    set savedPdkRoot [array get ::env PDK_ROOT]
}
proc restorePdkRoot {} {
    global savedPdkRoot
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $savedPdkRoot
}

# kit name
test kit-1.1 {a kit other than sky130A is refused by name} -body {
    mapgm::kit::root nokit
} -returnCodes error -result {unknown kit nokit: mapgm supports sky130A}

test kit-1.2 {the library of another kit is refused too} -body {
    list [catch {mapgm::kit::library nokit} message] $::errorCode $message
} -result {1 {MAPGM KIT NAME nokit} {unknown kit nokit: mapgm supports sky130A}}

# PDK_ROOT
test kit-2.1 {an unset PDK_ROOT fails and names PDK_ROOT} -setup {
    savePdkRoot
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    mapgm::kit::root
} -cleanup {
    restorePdkRoot
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-2.2 {an empty PDK_ROOT fails and names PDK_ROOT} -setup {
    savePdkRoot
    set ::env(PDK_ROOT) ""
} -body {
    mapgm::kit::library
} -cleanup {
    restorePdkRoot
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-2.3 {a PDK_ROOT without sky130A fails and names the folder} -setup {
    savePdkRoot
    set folder [file normalize [makeDirectory emptykit]]
    set ::env(PDK_ROOT) $folder
} -body {
    list [catch {mapgm::kit::root} message] \
        [string match "*$folder*" $message] [string match *sky130A* $message]
} -cleanup {
    restorePdkRoot
    removeDirectory emptykit
} -result {1 1 1}

test kit-2.4 {a sky130A folder without the library fails and names the folder} -setup {
    savePdkRoot
    set folder [file normalize [makeDirectory hollowkit]]
    file mkdir [file join $folder sky130A]
    set ::env(PDK_ROOT) $folder
} -body {
    list [catch {mapgm::kit::library} message] \
        [string match "*[file join $folder sky130A]*" $message] \
        [string match *sky130.lib.spice* $message]
} -cleanup {
    restorePdkRoot
    removeDirectory hollowkit
} -result {1 1 1}

test kit-2.5 {PDK_ROOT is restored after the cases above} -body {
    expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""}
} -result 1

# corners
test kit-3.1 {the five corners} -body {
    mapgm::kit::corners
} -result {tt ss ff sf fs}

test kit-3.2 {every listed corner is accepted} -body {
    lmap corner [mapgm::kit::corners] {mapgm::kit::corner $corner}
} -result {tt ss ff sf fs}

test kit-3.3 {a corner outside the five is refused by name} -body {
    list [catch {mapgm::kit::corner tx} message] $::errorCode $message
} -result {1 {MAPGM KIT CORNER tx} {unknown corner tx: the corners are tt, ss, ff, sf, fs}}

test kit-3.4 {corner names are case-sensitive} -body {
    mapgm::kit::corner TT
} -returnCodes error -match glob -result {unknown corner TT:*}

test kit-3.5 {a library section outside the five is refused} -body {
    mapgm::kit::corner tt_mm
} -returnCodes error -match glob -result {unknown corner tt_mm:*}

# devices
test kit-4.1 {the three characterised devices} -body {
    mapgm::kit::devices
} -result {nfet_01v8 pfet_01v8 pfet_01v8_lvt}

test kit-4.2 {model names} -body {
    lmap device [mapgm::kit::devices] {mapgm::kit::model $device}
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}

test kit-4.3 {an unknown device is refused by name} -body {
    list [catch {mapgm::kit::model nfet_03v3} message] $::errorCode \
        [string match {unknown device nfet_03v3:*} $message]
} -result {1 {MAPGM KIT DEVICE nfet_03v3} 1}

test kit-4.4 {a full model name is not a device name} -body {
    mapgm::kit::model sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {unknown device sky130_fd_pr__nfet_01v8:*}

# installed kit
test kit-5.1 {the installed kit is found} -body {
    set folder [mapgm::kit::root]
    list [file tail $folder] [file isdirectory $folder]
} -result {sky130A 1}

test kit-5.2 {the model library exists and holds the five corners} -body {
    set library [mapgm::kit::library]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    list [file tail $library] \
        [lmap corner [mapgm::kit::corners] {regexp -line "^\\.lib $corner\\s*$" $text}]
} -result {sky130.lib.spice {1 1 1 1 1}}

cleanupTests
