# ============================================================================
# netcheck.test  parse-check decks for the cell netlists
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require mapgm 0.1

set cases   [file join $here cases]
set cell    [file join $cases netcheck_cell.spice]
set sizes   [file join $cases netcheck_sizes.spice]

# pins
test netcheck-1.1 {pins come from the .subckt line and its continuation} -body {
    mapgm::netcheck::pins $cell case_inv
} -result {IN OUT VDD VSS}

test netcheck-1.2 {the named subcircuit is chosen among several} -body {
    mapgm::netcheck::pins $cell case_other
} -result {p q}

test netcheck-1.3 {subcircuit names match without regard to case} -body {
    mapgm::netcheck::pins $cell CASE_INV
} -result {IN OUT VDD VSS}

test netcheck-1.4 {a file without .subckt fails} -body {
    mapgm::netcheck::pins [file join $cases netcheck_nosubckt.spice] case_inv
} -returnCodes error -match glob -result {netlist *netcheck_nosubckt.spice has no .subckt case_inv}

test netcheck-1.5 {a subcircuit that is not in the file fails} -body {
    mapgm::netcheck::pins $cell case_nand
} -returnCodes error -match glob -result {netlist *netcheck_cell.spice has no .subckt case_nand}

test netcheck-1.6 {a missing netlist fails} -body {
    mapgm::netcheck::pins [file join $cases netcheck_absent.spice] case_inv
} -returnCodes error -match glob -result {netlist *netcheck_absent.spice does not exist*}

# deck
test netcheck-2.1 {the deck loads the kit, the sizes and the cell} -body {
    set lines [split [mapgm::netcheck::deck case_inv $cell $sizes] \n]
    list [lindex $lines 0] \
        [expr {[format {.lib "%s" tt} [mapgm::kit::library]] in $lines}] \
        [expr {".include \"$sizes\"" in $lines}] \
        [expr {".include \"$cell\"" in $lines}] \
        [expr {".options gmin=1e-15 abstol=1e-15" in $lines}]
} -result {{netcheck of case_inv} 1 1 1 1}

test netcheck-2.2 {every pin has its own resistor to ground} -body {
    set lines [split [mapgm::netcheck::deck case_inv $cell $sizes] \n]
    concat [lsearch -inline $lines xcell*] | [lsearch -all -inline $lines rpin*]
} -result {xcell IN OUT VDD VSS case_inv | {rpin1 IN 0 1g} {rpin2 OUT 0 1g} {rpin3 VDD 0 1g} {rpin4 VSS 0 1g}}

test netcheck-2.3 {the deck runs op on one thread and marks its end} -body {
    set text [mapgm::netcheck::deck case_inv $cell $sizes]
    regexp {\n\.control\nset num_threads=1\nop\necho netcheck finished\n\.endc\n\.end\n$} $text
} -result 1

test netcheck-2.4 {another corner selects its library section} -body {
    set lines [split [mapgm::netcheck::deck case_inv $cell $sizes ss] \n]
    lsearch -inline $lines .lib*
} -match glob -result {.lib "*sky130.lib.spice" ss}

test netcheck-2.5 {an unknown corner is refused} -body {
    mapgm::netcheck::deck case_inv $cell $sizes tx
} -returnCodes error -match glob -result {unknown corner tx:*}

test netcheck-2.6 {a bad sizing file fails the deck} -body {
    mapgm::netcheck::deck case_inv $cell [file join $cases sizes_garbled.spice]
} -returnCodes error -match glob -result {*sizes_garbled.spice:7:*}

test netcheck-2.8 {the netlists of instantiated cells follow the cell} -body {
    set other [file join $cases netcheck_nosubckt.spice]
    set lines [split [mapgm::netcheck::deck case_inv $cell $sizes tt [list $other]] \n]
    expr {[lsearch -exact $lines ".include \"$other\""] > [lsearch -exact $lines ".include \"$cell\""]}
} -result 1

test netcheck-2.9 {a missing netlist of another cell fails} -body {
    mapgm::netcheck::deck case_inv $cell $sizes tt [list [file join $cases netcheck_absent.spice]]
} -returnCodes error -match glob -result {netlist *netcheck_absent.spice does not exist}

test netcheck-2.7 {write puts the deck in a new folder} -setup {
    set folder [makeDirectory netcheck_write]
} -body {
    set path [mapgm::netcheck::write case_inv $cell $sizes [file join $folder deck case_inv.sp]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    expr {$text eq [mapgm::netcheck::deck case_inv $cell $sizes]}
} -cleanup {
    removeDirectory netcheck_write
} -result 1

# log
test netcheck-3.1 {a finished log without errors passes} -body {
    mapgm::netcheck::judge [file join $cases netcheck_good.out]
} -result {}

test netcheck-3.2 {an error line fails and is quoted} -body {
    mapgm::netcheck::judge [file join $cases netcheck_error.out]
} -returnCodes error -match glob \
    -result {*netcheck_error.out:1: ngspice reported: Error: unknown subckt:*}

test netcheck-3.3 {a log without the end mark fails} -body {
    mapgm::netcheck::judge [file join $cases netcheck_unfinished.out]
} -returnCodes error -match glob -result {*netcheck_unfinished.out: ngspice did not finish*}

test netcheck-3.4 {a missing log fails} -body {
    mapgm::netcheck::judge [file join $cases netcheck_absent.out]
} -returnCodes error -match glob -result {ngspice log *netcheck_absent.out does not exist*}

# ngspice
test netcheck-4.1 {the case cell passes in ngspice} -setup {
    set folder [makeDirectory netcheck_run]
    mapgm::netcheck::write case_inv $cell $sizes [file join $folder case_inv.sp]
} -body {
    set log [file join $folder case_inv.out]
    catch {exec env OMP_NUM_THREADS=1 ngspice -b [file join $folder case_inv.sp] > $log 2>@1} message
    mapgm::netcheck::judge $log
} -cleanup {
    removeDirectory netcheck_run
} -result {}

test netcheck-4.2 {a cell name missing from the netlist fails in ngspice} -setup {
    set folder [makeDirectory netcheck_bad]
    set path [file join $folder case_bad.sp]
    set text [mapgm::netcheck::deck case_inv $cell $sizes]
    set channel [open $path w]
    puts -nonewline $channel [string map {" case_inv\n" " case_inx\n"} $text]
    close $channel
} -body {
    set log [file join $folder case_bad.out]
    catch {exec env OMP_NUM_THREADS=1 ngspice -b $path > $log 2>@1}
    mapgm::netcheck::judge $log
} -cleanup {
    removeDirectory netcheck_bad
} -returnCodes error -match glob -result {*ngspice reported: *}

cleanupTests
