# ============================================================================
# char.test  device tables from ngspice sweeps
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set cases  [file join $here cases]
set limits [file join $root signoff lvq_column.limits.toml]

proc deckLines {device corner} {
    set conditions [dict get [mapgm::char::corners $::limits] $corner]
    split [mapgm::char::deck $device $conditions $mapgm::char::widths $mapgm::char::lengths \
        $mapgm::char::vsb /tmp/data.txt] \n
}

proc parseCase {name {device nfet_01v8} {vsb 0}} {
    mapgm::char::parse [file join $::cases $name] $device {1} {1} {0 0.01 0.02} {0.1 0.45} $vsb
}

# control block of a deck, without the wrdata vectors
proc control {lines} {
    set first [lsearch $lines "foreach vsb *"]
    lmap line [lrange $lines $first [lsearch $lines .endc]] {
        expr {[string match "*wrdata *" $line] ? [lrange $line 0 1] : $line}
    }
}

# corners
test char-1.1 {five processes at 27 C and 1.8 V, then the two sign-off extremes} -body {
    set corners [mapgm::char::corners $limits]
    list [dict keys $corners] [dict get $corners tt] \
        [dict get $corners ss_cold] [dict get $corners ff_hot]
} -result {{tt ss ff sf fs ss_cold ff_hot} {process tt temp 27 vdd 1.8}\
    {process ss temp -40 vdd 1.62 passive high} {process ff temp 85 vdd 1.98 passive low}}

test char-1.2 {an extra hot corner in a limits file gives an eighth table} -body {
    set corners [mapgm::char::corners [file join $cases char_hot.limits.toml]]
    list [dict size $corners] [lindex [dict keys $corners] end] [dict get $corners tt_hot]
} -result {8 tt_hot {process tt temp 125 vdd 1.80 passive typ}}

test char-1.3 {a sign-off corner named like a kit process at other conditions fails} -body {
    list [catch {mapgm::char::corners [file join $cases char_clash.limits.toml]} message] \
        [lrange $::errorCode 0 2] [string match {*sign-off corner ss is at -40 C*} $message]
} -result {1 {MAPGM CHAR CORNER} 1}

test char-1.4 {the VGS grid runs from 0 to 1.8 V in 20 mV steps} -body {
    set grid [mapgm::char::grid]
    list [llength $grid] [lrange $grid 0 2] [lindex $grid 7] [lindex $grid end]
} -result {91 {0 0.02 0.04} 0.14 1.8}

# decks
test char-2.1 {an nfet deck holds the section, temperature, options and grid} -body {
    set lines [deckLines nfet_01v8 ss_cold]
    set instances [lsearch -all -inline -regexp $lines {^X\d}]
    list [string match "*sky130.lib.spice ss" [lindex $lines 1]] \
        [lindex $lines 2] [lindex $lines 3] [llength $instances] \
        [lrange $instances 0 7] [lindex $instances end] \
        [control $lines]
} -result {1 {.option gmin=1e-15 abstol=1e-15} {.temp -40} 176\
    {{X1 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.35}\
    {X2 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.42} {X3 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.5}\
    {X4 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.505} {X5 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.55}\
    {X6 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.6} {X7 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.7}\
    {X8 d g 0 b sky130_fd_pr__nfet_01v8 W=0.42 L=0.85}}\
    {X176 d g 0 b sky130_fd_pr__nfet_01v8 W=200 L=16}\
    {{foreach vsb 0 -0.3 -0.6 -0.9 -1.2} {  alter vb dc = $vsb} {  foreach vds 0.1 0.45 0.9 1.8}\
    {    alter vd dc = $vds} {    dc vg 0 1.8 0.02} {wrdata /tmp/data.txt} {  end} end .endc}}

test char-2.1a {the width axis holds the minimum, each bin edge or 10 nm past it, and the widest bin} -body {
    set widths $mapgm::char::widths
    list [lindex $widths 0] [lindex $widths end] [lmap edge {0.55 1 3 5 7} {
        llength [lmap width $widths {
            if {$width < $edge || $width > $edge + 0.0100001} continue
            set width
        }]
    }] [expr {0.5 in $widths}]
} -result {0.42 200 {1 1 1 1 1} 1}

test char-2.1b {the length axis holds every length bin edge of the three devices and the start of the bin above 0.5 um} -body {
    set lengths $mapgm::char::lengths
    list [lindex $lengths 0] [lindex $lengths end] \
        [lmap edge {0.35 0.5 1 1.5 2 4 8} {expr {$edge in $lengths}}] [expr {0.505 in $lengths}]
} -result {0.35 16 {1 1 1 1 1 1 1} 1}

test char-2.3 {the deck saves and writes the model's own id, gm and gds} -body {
    set lines [deckLines nfet_01v8 tt]
    set save  [lsearch -inline $lines ".save *"]
    set write [lsearch -inline $lines "    wrdata *"]
    list [llength $save] [lindex $save 1] [lindex $save end] \
        [lindex $write 1] [expr {[lrange $write 2 end] eq [lrange $save 1 end]}]
} -result {529 {@m.x1.msky130_fd_pr__nfet_01v8[id]} {@m.x176.msky130_fd_pr__nfet_01v8[gds]} /tmp/data.txt 1}

test char-2.4 {an unknown device is refused by name} -body {
    list [catch {mapgm::char::deck nfet_03v3 {process tt temp 27 vdd 1.8} {1} {1} {0} /tmp/data.txt} message] \
        $::errorCode [string match {unknown device nfet_03v3:*} $message]
} -result {1 {MAPGM KIT DEVICE nfet_03v3} 1}

test char-2.5 {lengths out of order are refused} -body {
    mapgm::char::deck nfet_01v8 {process tt temp 27 vdd 1.8} {1} {1 0.5} {0} /tmp/data.txt
} -returnCodes error -result {lengths "1 0.5" are not positive numbers in increasing order}

test char-2.6 {a table needs a length} -body {
    mapgm::char::table nfet_01v8 tt {1} {} {0} [file join [temporaryDirectory] char_none.tcl]
} -returnCodes error -result {a table needs at least one length}

test char-2.6a {widths out of order, from zero, garbled or absent are refused by name} -body {
    lmap widths {{1 0.5} {0 1} {1,5} {}} {
        catch {mapgm::char::deck nfet_01v8 {process tt temp 27 vdd 1.8} $widths {1} {0} /tmp/data.txt} message
        list [lrange $::errorCode 0 2] $message
    }
} -result {{{MAPGM CHAR WIDTHS} {widths "1 0.5" are not positive numbers in increasing order}}\
    {{MAPGM CHAR WIDTHS} {widths "0 1" are not positive numbers in increasing order}}\
    {{MAPGM CHAR WIDTHS} {widths "1,5" are not positive numbers in increasing order}}\
    {{MAPGM CHAR WIDTHS} {a table needs at least one width}}}

test char-2.6b {two widths by two lengths give four instances, width outermost} -body {
    lsearch -all -inline -regexp [split [mapgm::char::deck nfet_01v8 {process tt temp 27 vdd 1.8} \
        {1 7} {0.5 1} {0} /tmp/data.txt] \n] {^X\d}
} -result {{X1 d g 0 b sky130_fd_pr__nfet_01v8 W=1 L=0.5} {X2 d g 0 b sky130_fd_pr__nfet_01v8 W=1 L=1}\
    {X3 d g 0 b sky130_fd_pr__nfet_01v8 W=7 L=0.5} {X4 d g 0 b sky130_fd_pr__nfet_01v8 W=7 L=1}}

test char-2.7 {the bulk source starts at the first VSB, below the nfet source} -body {
    set conditions {process tt temp 27 vdd 1.8}
    lmap vsb {{0.3 0.6} {0}} {
        lsearch -inline [split [mapgm::char::deck nfet_01v8 $conditions {1} {1} $vsb /tmp/data.txt] \n] "Vb *"
    }
} -result {{Vb b 0 -0.3} {Vb b 0 0}}

test char-2.8 {VSB lists below 0 V, out of order, garbled or empty are refused} -body {
    set conditions {process tt temp 27 vdd 1.8}
    lmap vsb {{-0.001 0.3} {0.3 0.3} {0 0,3} {}} {
        catch {mapgm::char::deck nfet_01v8 $conditions {1} {1} $vsb /tmp/data.txt} message
        list [lrange $::errorCode 0 2] $message
    }
} -result {{{MAPGM CHAR VSB} {VSB values "-0.001 0.3" are not magnitudes from 0 V in increasing order}}\
    {{MAPGM CHAR VSB} {VSB values "0.3 0.3" are not magnitudes from 0 V in increasing order}}\
    {{MAPGM CHAR VSB} {VSB values "0 0,3" are not magnitudes from 0 V in increasing order}}\
    {{MAPGM CHAR VSB} {a table needs at least one VSB value}}}

# data files
test char-3.1 {sweeps become ID/W, gm/ID and gds/ID per width, length, VSB and VDS} -body {
    set table [parseCase char_data_good.txt]
    list [lindex [dict get $table id_w] 0 0 0 0] [lindex [dict get $table gm_id] 0 0 0 1 2] \
        [lindex [dict get $table gds_id] 0 0 0 1 0]
} -result {{8.006435e-14 1.037225e-13 1.343699e-13} 25.88579 0.2646938}

test char-3.2 {a value that is no number fails by line} -body {
    list [catch {parseCase char_data_garbled.txt} message] [lrange $::errorCode 0 2] $message
} -match glob -result {1 {MAPGM CHAR DATA} {ngspice data *char_data_garbled.txt line 3: "nan" is not a number}}

test char-3.3 {a sweep short of a point fails} -body {
    parseCase char_data_short.txt
} -returnCodes error -match glob -result {*char_data_short.txt line 6: sweep has 2 points for 3 VGS values}

test char-3.4 {a drain current that changes sign fails} -body {
    parseCase char_data_sign.txt
} -returnCodes error -match glob -result {*line 7: drain current -1.19282664e-13 changes sign or vanishes}

test char-3.5 {columns of another device fail} -body {
    parseCase char_data_good.txt pfet_01v8
} -returnCodes error -match glob -result {*line 1: columns are not @m.x1.msky130_fd_pr__pfet_01v8*}

test char-3.6 {a missing data file fails} -body {
    list [catch {parseCase char_data_absent.txt} message] [lrange $::errorCode 0 2] \
        [string match {ngspice data *char_data_absent.txt does not exist*} $message]
} -result {1 {MAPGM CHAR DATA} 1}

test char-3.7 {sweeps of each VSB by each VDS nest under the length} -body {
    set table [mapgm::char::parse [file join $cases char_data_body.txt] nfet_01v8 {1} {1} \
        {0 0.01 0.02} {0.1 0.45} {0 0.3}]
    set idW [lindex [dict get $table id_w] 0]
    list [llength [dict get $table id_w]] [llength $idW] [llength [lindex $idW 0]] \
        [llength [lindex $idW 0 1]] [lindex $idW 0 0 0] [lindex $idW 0 1 1] \
        [lindex [dict get $table gm_id] 0 0 1 0 2]
} -result {1 1 2 2 {2.191422e-14 2.944436e-14 3.956143e-14} {2.133888e-15 2.897325e-15 3.933875e-15} 30.58346}

test char-3.8 {a file of one VSB read for two fails} -body {
    parseCase char_data_good.txt nfet_01v8 {0 0.3}
} -returnCodes error -match glob -result {*char_data_good.txt line 9: 2 sweeps for 2 VSB by 2 VDS values, 4 expected}

test char-3.9 {a file of two VSB read for three fails} -body {
    parseCase char_data_body.txt nfet_01v8 {0 0.3 0.6}
} -returnCodes error -match glob -result {*char_data_body.txt line 19: 4 sweeps for 3 VSB by 2 VDS values, 6 expected}

# tables
test char-4.1 {the kit nokit is refused before any run} -body {
    list [catch {mapgm::char::build [file join [temporaryDirectory] nochar] nokit} message] \
        $message [file exists [file join [temporaryDirectory] nochar]]
} -result {1 {unknown kit nokit: mapgm supports sky130A} 0}

test char-4.2 {a table of an unknown device is refused} -body {
    mapgm::char::table nfet_03v3 tt {1} {1} {0} [file join [temporaryDirectory] char_none.tcl]
} -returnCodes error -match glob -result {unknown device nfet_03v3:*}

test char-4.3 {a table at an unknown corner is refused} -body {
    mapgm::char::table nfet_01v8 tt_hot {1} {1} {0} [file join [temporaryDirectory] char_none.tcl]
} -returnCodes error -result {unknown corner tt_hot: the tables are at tt, ss, ff, sf, fs, ss_cold, ff_hot}

test char-4.4 {a table written now equals the committed pfet case} -setup {
    set step $mapgm::char::vgsStep
    set mapgm::char::vgsStep 0.01
} -body {
    set path [mapgm::char::table pfet_01v8 tt {1} {8} {0 0.3} \
        [file join [temporaryDirectory] char_pfet_tt.tcl]]
    set channel [open $path r]
    set header [lrange [split [read $channel] \n] 0 1]
    close $channel
    set written [mapgm::lut::load $path]
    set committed [mapgm::lut::load [file join $cases lut_pfet_tt.tcl]]
    list [lindex $header 0] [expr {$written eq $committed}] [dict get $written polarity]
} -cleanup {
    set mapgm::char::vgsStep $step
    file delete [file join [temporaryDirectory] char_pfet_tt.tcl]
} -output {char_pfet_tt done*} -match glob \
    -result {{# pfet_01v8 at tt, written by mapgm char. Generated file, do not edit.} 1 p}

cleanupTests
