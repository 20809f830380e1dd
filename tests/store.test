# ============================================================================
# store.test  MiM value, kT/C, leak bound and store decks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1
if {![namespace exists ::mapgm::store]} {
    source [file join $root lib mapgm store.tcl]
}

set cases [file join $here cases]

proc readCase {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# design inputs of spice/lvq_design.tcl
set design {
    cells       4
    select_time 50e-6
    codes       68
    code_time   20e-6
    pulse       1e-3
    step_aim    4e-3
}

# MiM capacitance
test store-1.1 {20 x 20 um at typ is 2e-15 (20 + 0.15)^2} -body {
    set capacitance [mapgm::store::mim typ 20 20]
    list [format %.1f [expr {$capacitance * 1e15}]] [near $capacitance [expr {2e-15 * 20.15 ** 2}]]
} -result {812.0 1}

test store-1.2 {high adds 0.23 fF/um2 and 0.095 um to dw} -body {
    set capacitance [mapgm::store::mim high 20 20]
    list [format %.1f [expr {$capacitance * 1e15}]] [near $capacitance [expr {2.23e-15 * 20.245 ** 2}]]
} -result {914.0 1}

test store-1.3 {low takes 0.22 fF/um2 and 0.095 um off dw} -body {
    set capacitance [mapgm::store::mim low 20 20]
    list [format %.1f [expr {$capacitance * 1e15}]] [near $capacitance [expr {1.78e-15 * 20.055 ** 2}]]
} -result {715.9 1}

test store-1.4 {unequal sides give the product of both grown sides} -body {
    near [mapgm::store::mim typ 10 40] [expr {2e-15 * 10.15 * 40.15}]
} -result 1

test store-1.5 {the kit's nominal file gives its two values} -body {
    set found [mapgm::store::parameters \
        [file join [file dirname [mapgm::kit::library]] continuous parameters_cap_nom.spice]]
    list [near [dict get $found sw_cap_mim_ca] 2e-15] [near [dict get $found sw_cap_mim_dw] 1.5e-7]
} -result {1 1}

test store-1.6 {a garbled parameter value fails by line} -body {
    mapgm::store::parameters [file join $cases store_cap_garbled.spice]
} -returnCodes error -errorCode {MAPGM STORE KIT *} -match glob \
    -result {*line 20: cannot read sw_cap_mim_ca*}

test store-1.7 {a parameter file without dw fails by name} -body {
    mapgm::store::parameters [file join $cases store_cap_nodw.spice]
} -returnCodes error -errorCode {MAPGM STORE KIT *} -match glob -result {*sets no sw_cap_mim_dw}

test store-1.8 {a missing parameter file fails} -body {
    mapgm::store::parameters [file join $cases no_such.spice]
} -returnCodes error -errorCode {MAPGM STORE KIT *} -match glob -result {*does not exist*}

test store-1.9 {the kit's MiM subcircuit has the expected form} -body {
    file tail [mapgm::store::model \
        [file join [file dirname [mapgm::kit::library]] continuous models_capacitors.spice]]
} -result models_capacitors.spice

test store-1.10 {a subcircuit that takes dw in metres is refused} -body {
    mapgm::store::model [file join $cases store_model_garbled.spice]
} -returnCodes error -errorCode {MAPGM STORE KIT *} -match glob -result {*no longer computes*}

test store-1.11 {an unknown passive corner is refused} -body {
    mapgm::store::mim nom 20 20
} -returnCodes error -errorCode {MAPGM STORE PASSIVE nom} -match glob -result {unknown passive corner nom*}

test store-1.12 {a side of zero is refused} -body {
    mapgm::store::mim typ 0 20
} -returnCodes error -errorCode {MAPGM STORE VALUE width} -match glob -result {*not a positive number*}

test store-1.13 {a kit folder that does not exist fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $cases no_such_folder]
} -body {
    mapgm::store::mim typ 20 20
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -errorCode {MAPGM STORE KIT MAPGM KIT *} -match glob -result {*does not exist}

# kT/C
test store-2.1 {0.8 pF at 300 K is sqrt(4.14e-21 / 0.8e-12)} -body {
    set sigma [mapgm::store::ktc 26.85 0.8e-12]
    list [format %.1f [expr {$sigma * 1e6}]] [near $sigma [expr {sqrt(4.14e-21 / 0.8e-12)}] 1e-3] \
        [near $sigma [expr {sqrt(1.380649e-23 * 300 / 0.8e-12)}]]
} -result {72.0 1 1}

test store-2.2 {the smallest store for a sigma gives that sigma back} -body {
    set capacitance [mapgm::store::ktc_minimum 27 1e-4]
    list [format %.1f [expr {$capacitance * 1e15}]] [near [mapgm::store::ktc 27 $capacitance] 1e-4]
} -result {414.4 1}

test store-2.3 {just above absolute zero is accepted, at it is refused} -body {
    list [expr {[mapgm::store::ktc -273.14 1e-12] > 0}] \
        [catch {mapgm::store::ktc -273.15 1e-12}]
} -result {1 1}

test store-2.4 {a capacitance of zero is refused} -body {
    mapgm::store::ktc 27 0
} -returnCodes error -errorCode {MAPGM STORE VALUE capacitance} -match glob -result {*not a positive*}

test store-2.5 {a sigma that is no number is refused} -body {
    mapgm::store::ktc_minimum 27 0.1mV
} -returnCodes error -errorCode {MAPGM STORE VALUE sigma} -match glob -result {*not a positive*}

# leak bound over four cycles
test store-3.1 {four cycles of select, 68 codes and a pulse last 4 x 2.41 ms} -body {
    format %.3e [mapgm::store::cycles $design]
} -result 9.640e-03

test store-3.2 {three cells of ten codes last 3 x 1.25 ms} -body {
    format %.3e [mapgm::store::cycles [dict merge $design {cells 3 codes 10}]]
} -result 3.750e-03

test store-3.3 {0.13 pA over four cycles against a third of 0.9 pF by 4 mV} -body {
    set bound [mapgm::store::leak_bound -0.13e-12 $design 4e-3 0.9e-12]
    list [near [dict get $bound charge] [expr {0.13e-12 * 9.64e-3}]] \
        [near [dict get $bound allowed] [expr {0.9e-12 * 4e-3 / 3}]] \
        [format %.4f [dict get $bound ratio]] [dict get $bound met]
} -result {1 1 1.0443 0}

# The allowed charge is 0.9 pF x 4 mV / 3 = 1.2 fC, or 0.12448 pA over 9.64 ms.
test store-3.3a {a leak just under the bound holds, just over it does not, of either sign} -body {
    set edge [expr {1.2e-15 / 9.64e-3}]
    lmap current [list [expr {0.999 * $edge}] [expr {1.001 * $edge}] [expr {-0.999 * $edge}] [expr {-1.001 * $edge}]] {
        dict get [mapgm::store::leak_bound $current $design 4e-3 0.9e-12] met
    }
} -result {1 0 1 0}

test store-3.3b {a step or a store that is not positive is refused by name} -body {
    list [catch {mapgm::store::leak_bound 1e-13 $design 0 0.9e-12} message] $::errorCode \
        [catch {mapgm::store::leak_bound 1e-13 $design 4e-3 -1e-12}] $::errorCode \
        [catch {mapgm::store::leak_bound 1e-13 $design 4mV 1e-12}] $::errorCode
} -result {1 {MAPGM STORE VALUE step} 1 {MAPGM STORE VALUE capacitance} 1 {MAPGM STORE VALUE step}}

test store-3.4 {one cell is accepted, none is refused} -body {
    list [format %.3e [mapgm::store::cycles [dict merge $design {cells 1}]]] \
        [catch {mapgm::store::cycles [dict merge $design {cells 0}]}]
} -result {2.410e-03 1}

test store-3.5 {a fraction of a code is refused} -body {
    mapgm::store::cycles [dict merge $design {codes 67.5}]
} -returnCodes error -errorCode {MAPGM STORE DESIGN codes} -match glob -result {*not a positive whole number}

test store-3.6 {design inputs without the code time fail by name} -body {
    mapgm::store::cycles [dict remove $design code_time]
} -returnCodes error -errorCode {MAPGM STORE DESIGN code_time} -result {the design inputs have no code_time}

test store-3.7 {a leak current that is no number is refused} -body {
    mapgm::store::leak_bound nan $design 4e-3 0.9e-12
} -returnCodes error -errorCode {MAPGM STORE VALUE current} -match glob -result {*not a number}

# leak results
test store-4.1 {the worst leak is picked when it comes first} -body {
    set found [mapgm::store::leak [readCase store_leak_first.out]]
    list [dict get $found case] [format %.2e [dict get $found current]] \
        [dict size [dict get $found currents]]
} -result {polb0_500mv 3.10e-13 6}

test store-4.2 {the worst leak is picked when it comes last} -body {
    set found [mapgm::store::leak [readCase store_leak_last.out]]
    list [dict get $found case] [format %.2e [dict get $found current]]
} -result {polb1_1500mv 3.10e-13}

test store-4.3 {a case that is not printed fails by name} -body {
    mapgm::store::leak [readCase store_leak_missing.out]
} -returnCodes error -errorCode {MAPGM STORE FIGURE leak_polb1_1000mv} -match glob \
    -result {*leak_polb1_1000mv 0 times*}

test store-4.4 {a case printed as nan fails} -body {
    mapgm::store::leak [readCase store_leak_nan.out]
} -returnCodes error -errorCode {MAPGM STORE FIGURE *} -match glob -result {*leak_polb0_1000mv has no number*}

test store-4.5 {a case printed twice fails} -body {
    mapgm::store::leak "[readCase store_leak_first.out]\nleak_polb0_500mv = 1e-13"
} -returnCodes error -errorCode {MAPGM STORE FIGURE leak_polb0_500mv} -match glob -result {*2 times*}

# noise results
test store-5.1 {the printed sigma is read} -body {
    mapgm::store::noise [readCase store_noise_good.out]
} -result 7.13783E-05

test store-5.2 {an empty noise figure fails} -body {
    mapgm::store::noise [readCase store_noise_garbled.out]
} -returnCodes error -errorCode {MAPGM STORE FIGURE *} -match glob -result {*noise_v has no number*}

test store-5.3 {a sigma of zero fails} -body {
    mapgm::store::noise "noise_v = 0"
} -returnCodes error -errorCode {MAPGM STORE FIGURE noise_v} -match glob -result {*not a positive*}

# store bench results
test store-5.4 {the store is the charge over the rise less the held cell's} -body {
    format %.4g [mapgm::store::injected [readCase store_inject_good.out]]
} -result 9.216e-13

test store-5.5 {a store bench without the fed cell's rise fails by name} -body {
    mapgm::store::injected [readCase store_inject_missing.out]
} -returnCodes error -errorCode {MAPGM STORE FIGURE fed_v} -match glob -result {*fed_v 0 times*}

test store-5.6 {a fed cell that rises no more than the held one gives no store} -body {
    mapgm::store::injected "charge_c = 4e-14\nfed_v = 0.001\nheld_v = 0.001"
} -returnCodes error -errorCode {MAPGM STORE FIGURE fed_v} -match glob -result {*no capacitance follows}

test store-5.7 {a garbled charge fails} -body {
    mapgm::store::injected "charge_c = nan\nfed_v = 0.04\nheld_v = 0.001"
} -returnCodes error -errorCode {MAPGM STORE FIGURE *} -match glob -result {*charge_c has no number*}

# droop of the sign-off run against the solver's leak
set valuesHeader "row,where,value,unit,netlist"
proc values {args} {
    join [concat [list $::valuesHeader] $args] \n
}

test store-5.8 {the largest droop at ff_hot is read, wherever it stands} -body {
    set first [values "droop,ff_hot temp=85,0.175,mV/ms,schematic" "droop,ff_hot temp=85,0.076,mV/ms,schematic" \
        "droop,tt temp=85,0.300,mV/ms,schematic"]
    set last [values "droop,tt temp=85,0.300,mV/ms,schematic" "droop,ff_hot temp=85,0.076,mV/ms,schematic" \
        "droop,ff_hot temp=85,0.175,mV/ms,schematic"]
    list [mapgm::store::droop $first "ff_hot temp=85"] [mapgm::store::droop $last "ff_hot temp=85"]
} -result {0.175 0.175}

test store-5.9 {values without a droop at ff_hot fail} -body {
    mapgm::store::droop [values "droop,tt temp=85,0.1,mV/ms,schematic"] "ff_hot temp=85"
} -returnCodes error -errorCode {MAPGM STORE DROOP MISSING} -result {the values file has no droop at ff_hot temp=85}

test store-5.10 {a droop row without a number fails by line} -body {
    mapgm::store::droop [values "droop,ff_hot temp=85,0.1,mV/ms,schematic" "droop,ff_hot temp=85,,mV/ms,schematic"] \
        "ff_hot temp=85"
} -returnCodes error -errorCode {MAPGM STORE DROOP LINE 3} -match glob -result {values line 3 is no droop*}

test store-5.11 {a values file of another form fails} -body {
    mapgm::store::droop "name,value\ndroop,0.1" "ff_hot temp=85"
} -returnCodes error -errorCode {MAPGM STORE DROOP HEADER} -match glob -result {*does not begin*}

# A 20.7 um MiM at low is 766.8 fF; with 52 fF of gates a leak of
# 0.1228 pA droops 0.15 mV/ms.
set droopSizing {store {leak {current 1.2284e-13} extra 52e-15} sizes {cap_w 20.7 cap_l 20.7}}

test store-5.12 {a droop within 25 % of the solver's agrees, just outside fails on either side} -body {
    set results {}
    foreach measured {0.1201 0.1199 0.1999 0.2001} {
        lappend results [catch {mapgm::store::droop_check $droopSizing \
            [values "droop,ff_hot temp=85,$measured,mV/ms,schematic"] 0.25}]
    }
    list $results [format %.4f [lindex [mapgm::store::droop_check $droopSizing \
        [values "droop,ff_hot temp=85,0.15,mV/ms,schematic"] 0.25] 0]]
} -result {{0 1 0 1} 0.1500}

test store-5.13 {a sizing result without its leak fails} -body {
    mapgm::store::droop_check {store {extra 52e-15} sizes {cap_w 20.7 cap_l 20.7}} \
        [values "droop,ff_hot temp=85,0.15,mV/ms,schematic"] 0.25
} -returnCodes error -errorCode {MAPGM STORE DROOP SIZING} -result {the sizing result has no store leak current}

# decks
set sizes [file join $root spice lvq_sizes.spice]
set corners [mapgm::ngspice::corners [file join $root signoff lvq_column.limits.toml]]

test store-6.1 {the leak deck holds six cells on their own sources at ff_hot} -body {
    set lines [split [mapgm::store::leak_deck $sizes [mapgm::ngspice::corner $corners ff_hot]] \n]
    list [llength [lsearch -all -regexp $lines {^X\S+ .* lvq_cell$}]] \
        [llength [lsearch -all -regexp $lines {^V\S+\s+x\S+\.y 0 }]] \
        [llength [lsearch -all -regexp $lines {^X\S+\s+(\S+\s+){9}0 vdd zp zn vdd 0 lvq_cell$}]] \
        [llength [lsearch -all $lines "*parameters_cap_low.spice"]] \
        [lsearch -inline $lines ".param vdd*"] [lsearch -inline $lines ".temp*"]
} -result {6 6 6 1 {.param vdd  = 1.98} {.temp 85}}

test store-6.2 {the given sizing file is the only one the deck includes} -body {
    set deck [mapgm::store::noise_deck $sizes [mapgm::ngspice::corner $corners tt]]
    list [llength [regexp -all -line {^\.include .*lvq_sizes\.spice$} $deck]] \
        [regexp -line "^\\.include [file normalize $sizes]\$" $deck]
} -result {1 1}

test store-6.3 {a missing sizing file is refused} -body {
    mapgm::store::leak_deck [file join $cases no_such.spice] [mapgm::ngspice::corner $corners tt]
} -returnCodes error -errorCode {MAPGM STORE NETLIST *} -match glob -result {sizing file * does not exist}

test store-6.4 {a folder without the cell netlists is refused} -body {
    mapgm::store::noise_deck $sizes [mapgm::ngspice::corner $corners tt] $cases
} -returnCodes error -errorCode {MAPGM STORE NETLIST *} -match glob -result {cell netlist *lvq_pumpbias.spice*}

test store-6.5 {a corner without its supply is refused} -body {
    mapgm::store::leak_deck $sizes {process ff temp 85 passive low}
} -returnCodes error -errorCode {MAPGM STORE CORNER vdd} -result {the corner has no vdd}

test store-6.6 {a passive corner outside the kit's three is refused} -body {
    mapgm::store::noise_deck $sizes {process tt temp 27 vdd 1.8 passive nom}
} -returnCodes error -errorCode {MAPGM STORE PASSIVE nom} -match glob -result {unknown passive corner nom*}

test store-6.7 {a process outside the kit's five is refused} -body {
    mapgm::store::leak_deck $sizes {process tx temp 27 vdd 1.8}
} -returnCodes error -errorCode {MAPGM STORE CORNER MAPGM KIT CORNER tx} -match glob -result {unknown corner tx*}

# ngspice runs, a few seconds each
set folder [file join $root build tests store]

test store-7.1 {ngspice: noise of the store at tt lies within 25 % of kT/C of the MiM} -body {
    set deck [mapgm::store::noise_deck $sizes [mapgm::ngspice::corner $corners tt]]
    set results [mapgm::ngspice::batch [list [list noise $deck [file join $folder noise]]] 1]
    set sigma [mapgm::store::noise [dict get $results noise]]
    set drawn [mapgm::sizes::read $sizes]
    set expected [mapgm::store::ktc 27 [mapgm::store::mim typ \
        [mapgm::sizes::get $drawn cap_w] [mapgm::sizes::get $drawn cap_l]]]
    set ratio [expr {$sigma / $expected}]
    expr {$ratio > 0.75 && $ratio < 1.25 ? "agrees" : "sigma $sigma V is $ratio times kT/C"}
} -output {*} -match glob -result agrees

# The droop bench holds the same cells with the column's own bias, and
# the store bench gives the capacitance that the leak discharges, so the
# leak over it must meet the droop; a window of 0.8 to 1.25 catches a leak
# off by a factor of 2 either way.
test store-7.2 {ngspice: the worst hold leak at ff_hot over the store meets the droop bench within 0.8 to 1.25} -body {
    set hot [mapgm::ngspice::corner $corners ff_hot]
    set netlists [lmap cell {lvq_cell lvq_pumpbias lvq_learn} {file join $root spice $cell.spice}]
    set jobs [list \
        [list leak [mapgm::store::leak_deck $sizes $hot] [file join $folder leak]] \
        [list droop [mapgm::ngspice::deck [file join $root benches droop.sp] $hot $netlists] \
            [file join $folder droop]] \
        [list store [mapgm::ngspice::deck [file join $root benches store.sp] $hot $netlists] \
            [file join $folder store]]]
    set results [mapgm::ngspice::batch $jobs 3]
    set current [dict get [mapgm::store::leak [dict get $results leak]] current]
    set capacitance [mapgm::store::injected [dict get $results store]]
    set droop [tcl::mathfunc::max {*}[lmap value [mapgm::ngspice::values \
        [mapgm::ngspice::figures [dict get $results droop]] droop_mv_per_ms] {expr {abs($value)}}]]
    set ratio [expr {$current / $capacitance / $droop}]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "agrees" : "leak $current A over $capacitance F is $ratio times the droop of $droop mV/ms"}
} -output {*} -match glob -result agrees

# The store bench on planted cells: a 1 pF store with a 1 TOhm leak, so
# the held twin's droop of about 1 mV must be taken out to read 1 pF.
test store-7.3 {ngspice: the store bench reads 1 pF off a planted 1 pF store} -body {
    set deck [mapgm::ngspice::deck [file join $root benches store.sp] \
        [mapgm::ngspice::corner $corners tt] [list [file join $cases store_planted_cells.spice]]]
    set results [mapgm::ngspice::batch [list [list planted $deck [file join $folder planted]]] 1]
    format %.4f [expr {1e12 * [mapgm::store::injected [dict get $results planted]]}]
} -output {*} -match glob -result 1.000*

# blocked path during the strobes
test store-strobe-1.1 {the strobe leaks are read by direction and level} -body {
    set leaks [mapgm::store::strobe [readCase store_strobe_good.out]]
    list [dict get $leaks up 1.0] [dict get $leaks down 1.5]
} -result {-8.78E-13 9.95E-13}

test store-strobe-1.2 {a strobe case that is not printed fails} -body {
    mapgm::store::strobe [readCase store_strobe_missing.out]
} -returnCodes error -match glob -result {*leak_strobe_down_1000mv*}

test store-strobe-1.3 {the strobe deck turns the active source off on its rail and parks the inner nodes} -body {
    set corner {process ff temp 85 vdd 1.98 passive low}
    set deck [mapgm::store::strobe_deck [file join $root spice lvq_sizes.spice] $corner]
    list [regexp -line {^Xstrobe_up_500mv  x vbn poff vdn snp spbp pup } $deck] \
        [regexp -line {^Xstrobe_down_1500mv  x noff vbp vdn snp spbp pdn } $deck] \
        [regexp -line {^Vnoff noff  vdn 0$} $deck] [regexp -line {^Vpoff poff  vdd 0$} $deck] \
        [regexp -line {^Vsnp  snp   0 0$} $deck] [regexp -line {^Vspbp spbp  0 \{vdd\}$} $deck]
} -result {1 1 1 1 1 1}

cleanupTests
