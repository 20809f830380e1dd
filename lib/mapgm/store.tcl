# ============================================================================
# store.tcl  storage capacitor: MiM value, noise and leakage
# ============================================================================

namespace eval mapgm::store {
    namespace export mim parameters model ktc ktc_minimum leak_deck leak \
        strobe_deck strobe cycles leak_bound noise_deck noise injected droop droop_check

    variable boltzmann  1.380649e-23
    variable zero       273.15

    # kit files of the MiM model
    variable device     sky130_fd_pr__cap_mim_m3_1
    variable models     continuous/models_capacitors.spice
    variable parameterFiles {
        typ  continuous/parameters_cap_nom.spice
        high continuous/parameters_cap_high.spice
        low  continuous/parameters_cap_low.spice
    }

    # hold cases of the leak deck
    variable levels     {0.5 1.0 1.5}
    variable polarities {0 1}

    # bench stimuli
    variable reference  1e-9
    variable input      1.0

    # noise deck
    variable noiseLevel    1.0
    variable noiseResistor 1e12
    variable noiseBand     {20 1e-6 1e15}
}

# ----------------------------------------------------------------------------
# MiM capacitance from the kit model
# ----------------------------------------------------------------------------

# Capacitance in F of a W x L um cap_mim_m3_1 at a passive corner
proc mapgm::store::mim {passive width length} {
    variable parameterFiles
    variable models

    if {![dict exists $parameterFiles $passive]} {
        return -code error -errorcode [list MAPGM STORE PASSIVE $passive] \
            "unknown passive corner $passive: the kit has typ, high and low"
    }
    foreach {name value} [list width $width length $length] {
        if {![Positive $value]} {
            return -code error -errorcode [list MAPGM STORE VALUE $name] \
                "MiM $name \"$value\" is not a positive number of um"
        }
    }
    set folder [file dirname [Borrow KIT {mapgm::kit::library}]]
    model [file join $folder $models]
    set found [parameters [file join $folder [dict get $parameterFiles $passive]]]

    set density [dict get $found sw_cap_mim_ca]
    set grow [expr {[dict get $found sw_cap_mim_dw] * 1e6}]
    return [expr {$density * ($width + $grow) * ($length + $grow)}]
}

# The MiM subcircuit must still compute C = ca (w + dw)(l + dw), or the
# parameters alone would give a wrong value without any sign of it.
proc mapgm::store::model {path} {
    variable device

    set inside 0
    set text ""
    foreach line [mapgm::lines $path "capacitor model file" {MAPGM STORE KIT}] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $device} {
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            break
        } elseif {$inside} {
            append text [string trimleft [string trim $line] +]
        }
    }
    set text [string tolower [regsub -all {[\s{}]} $text ""]]
    foreach expected {
        wc=w+sw_cap_mim_dw*1e6
        lc=l+sw_cap_mim_dw*1e6
        carea=sw_cap_mim_ca*wc*lc*
        c=carea
    } {
        if {[string first $expected $text] < 0} {
            return -code error -errorcode [list MAPGM STORE KIT $path] \
                "$path: subcircuit $device no longer computes C = ca (w + dw)(l + dw)\
                 (no \"$expected\")"
        }
    }
    return $path
}

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (m) of one parameter file, as a
# dict. The plain kit sections set corner_factor = 1 and MC_PR_SWITCH = 0,
# so a value is its nominal plus its corner shift and the Monte Carlo
# term after the braces drops out.
proc mapgm::store::parameters {path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}\\s*(.*)\$"

    set found {}
    set lineNumber 0
    foreach line [mapgm::lines $path "capacitor parameter file" {MAPGM STORE KIT}] {
        incr lineNumber
        if {![regexp -nocase {^\s*\.param\s+(sw_cap_mim_(?:ca|dw))\s*=\s*(.*)$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $found $name]} {
            return -code error -errorcode [list MAPGM STORE KIT $path $lineNumber] \
                "$path line $lineNumber: $name is set twice"
        }
        set value [string trim $value]
        if {![regexp $pattern $value -> nominal shift rest]
                || ![string is double -strict $nominal] || ![string is double -strict $shift]
                || ($rest ne "" && ![regexp -nocase {^\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*} $rest])} {
            return -code error -errorcode [list MAPGM STORE KIT $path $lineNumber] \
                "$path line $lineNumber: cannot read $name = \"$value\""
        }
        set total [expr {double($nominal) + double($shift)}]
        if {$total <= 0} {
            return -code error -errorcode [list MAPGM STORE KIT $path $lineNumber] \
                "$path line $lineNumber: $name comes to $total, not a positive value"
        }
        dict set found $name $total
    }
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![dict exists $found $name]} {
            return -code error -errorcode [list MAPGM STORE KIT $path] \
                "$path sets no $name"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# kT/C noise
# ----------------------------------------------------------------------------

# sigma in V of the sampled noise on C farads at a temperature in degC
proc mapgm::store::ktc {temp capacitance} {
    if {![Positive $capacitance]} {
        return -code error -errorcode [list MAPGM STORE VALUE capacitance] \
            "capacitance \"$capacitance\" is not a positive number of farads"
    }
    return [expr {sqrt([Energy $temp] / $capacitance)}]
}

# smallest C in F whose kT/C noise stays within sigma volts
proc mapgm::store::ktc_minimum {temp sigma} {
    if {![Positive $sigma]} {
        return -code error -errorcode [list MAPGM STORE VALUE sigma] \
            "noise sigma \"$sigma\" is not a positive number of volts"
    }
    return [expr {[Energy $temp] / ($sigma * $sigma)}]
}

proc mapgm::store::Energy {temp} {
    variable boltzmann
    variable zero

    if {![mapgm::ngspice::Finite $temp] || $temp <= -$zero} {
        return -code error -errorcode [list MAPGM STORE VALUE temp] \
            "temperature \"$temp\" is not a number of degC above absolute zero"
    }
    return [expr {$boltzmann * ($temp + $zero)}]
}

# ----------------------------------------------------------------------------
# Leakage between two updates
# ----------------------------------------------------------------------------

# Time in s of the cycles between two updates of one cell. The cells of a
# column share one comparator, so each waits for all of them, and a cycle
# is the select, every code of the staircase and the pump pulse.
proc mapgm::store::cycles {design} {
    foreach name {cells codes} {
        set value [Design $design $name]
        if {![string is integer -strict $value] || $value < 1} {
            return -code error -errorcode [list MAPGM STORE DESIGN $name] \
                "design input $name is \"$value\", not a positive whole number"
        }
    }
    set cycle [expr {[Design $design select_time]
        + [Design $design codes] * [Design $design code_time]
        + [Design $design pulse]}]
    return [expr {[Design $design cells] * $cycle}]
}

# The charge leaked between two updates must stay under a third of the
# charge of one step (C·μ). A cell waits for every cell of its column, and
# a larger drift over that time carries y past the unstable point next to
# its level before the refresh can step it back. The bound is taken at
# ff_hot, with the low-cap MiM as C and the least predicted step there as
# μ. Returns the time between updates, the leak charge in C, the charge
# allowed, their ratio and whether the bound holds, from the worst hold
# current in A, the step in V and the capacitance in F.
proc mapgm::store::leak_bound {current design step capacitance} {
    foreach {name value} [list current $current step $step capacitance $capacitance] {
        if {![mapgm::ngspice::Finite $value]} {
            return -code error -errorcode [list MAPGM STORE VALUE $name] \
                "leak bound $name \"$value\" is not a number"
        }
    }
    foreach {name value} [list step $step capacitance $capacitance] {
        if {$value <= 0} {
            return -code error -errorcode [list MAPGM STORE VALUE $name] \
                "leak bound $name \"$value\" is not a positive number"
        }
    }
    set time [cycles $design]
    set charge [expr {abs($current) * $time}]
    set allowed [expr {$capacitance * $step / 3.0}]
    set ratio [expr {$charge / $allowed}]
    return [dict create \
        time    $time \
        charge  $charge \
        allowed $allowed \
        ratio   $ratio \
        met     [expr {$ratio <= 1.0}]]
}

proc mapgm::store::Design {design name} {
    if {![dict exists $design $name]} {
        return -code error -errorcode [list MAPGM STORE DESIGN $name] \
            "the design inputs have no $name"
    }
    set value [dict get $design $name]
    if {![Positive $value]} {
        return -code error -errorcode [list MAPGM STORE DESIGN $name] \
            "design input $name is \"$value\", not a positive number"
    }
    return $value
}

# Operating point of one pump bias and six cells in hold (SN low, SPB
# high, SEL low), each with y held by its own source at 0.5, 1.0 or 1.5 V
# and POLB low or high. The current that the cell drives into y is printed
# for each case as leak_polb<P>_<level>mv, in A, positive when it would
# lift y. The inner nodes of the off stacks take milliseconds to settle,
# so the operating point gives the state after the long hold between
# updates and not the one just after a strobe.
proc mapgm::store::leak_deck {sizes corner {netlists ""}} {
    variable levels
    variable polarities

    set lines [Opening "lvq store leak: hold current of y at three levels and both polarities" $sizes $corner $netlists]

    lappend lines "* polarities" "Vlo   polb0 0 0" "Vhi   polb1 0 {vdd}" ""
    lappend lines "* one cell for each case, y on its own source, VBF on VSS" \
        "Xpb   vbn vbp vdn vbf vbt vdd 0 lvq_pumpbias"
    set cases {}
    foreach polarity $polarities {
        foreach level $levels {
            set name [Case $polarity $level]
            lappend cases $name
            lappend lines \
                "X$name  x vbn vbp vdn sn spb polb$polarity sel rd 0 vdd zp zn vdd 0 lvq_cell" \
                "V$name  x$name.y 0 $level"
        }
    }

    lappend lines {*}[Currents $cases]
    return [join $lines \n]
}

# Worst hold current of a leak run's output, as a dict: current (|I| in A),
# case, and currents (case -> signed current). Every case must be printed
# once.
proc mapgm::store::leak {text} {
    variable levels
    variable polarities

    set figures [Figures $text]
    set currents {}
    foreach polarity $polarities {
        foreach level $levels {
            set name [Case $polarity $level]
            dict set currents $name [Single $figures leak_$name]
        }
    }
    set worst ""
    dict for {name value} $currents {
        if {$worst eq "" || abs($value) > $largest} {
            set worst $name
            set largest [expr {abs($value)}]
        }
    }
    return [dict create current $largest case $worst currents $currents]
}

proc mapgm::store::Case {polarity level} {
    return [format "polb%d_%dmv" $polarity [expr {round($level * 1000)}]]
}

# ----------------------------------------------------------------------------
# Noise of the store
# ----------------------------------------------------------------------------

# Leak of the blocked path during a strobe, at each level and for each
# direction of the step. The active path's source has its gate on its own
# rail, so that only the blocked path, the junctions on y and the off
# source's channel reach y; the solver adds this to the table's pump
# current. The blocked path's inner node starts each strobe at its park
# level and, though it shares charge with the node between the switches
# and drifts, stays where its source is off through the strobe, so the
# deck holds the cell's strobes off and its park devices on; an operating
# point with the strobes on would let that node settle where its source
# conducts.
proc mapgm::store::strobe_deck {sizes corner {netlists ""}} {
    variable levels

    set lines [Opening "lvq store strobe leak: blocked path during each strobe" $sizes $corner $netlists]
    lappend lines "* inner nodes parked, sources off on their rails" \
        "Vsnp  snp   0 0" "Vspbp spbp  0 {vdd}" "Vpup  pup   0 0" "Vpdn  pdn   0 {vdd}" \
        "Vnoff noff  vdn 0" "Vpoff poff  vdd 0" "" \
        "Xpb   vbn vbp vdn vbf vbt vdd 0 lvq_pumpbias"
    set cases {}
    foreach direction {up down} {
        foreach level $levels {
            set name [Strobe $direction $level]
            lappend cases $name
            if {$direction eq "up"} {
                set bias "vbn poff"
                set polarity pup
            } else {
                set bias "noff vbp"
                set polarity pdn
            }
            lappend lines \
                "X$name  x $bias vdn snp spbp $polarity sel rd 0 vdd zp zn vdd 0 lvq_cell" \
                "V$name  x$name.y 0 $level"
        }
    }
    lappend lines {*}[Currents $cases]
    return [join $lines \n]
}

# blocked-path leak by direction and level, A, positive into y
proc mapgm::store::strobe {text} {
    variable levels

    set figures [Figures $text]
    set found {}
    foreach direction {up down} {
        foreach level $levels {
            dict set found $direction $level [Single $figures leak_[Strobe $direction $level]]
        }
    }
    return $found
}

proc mapgm::store::Strobe {direction level} {
    return [format "strobe_%s_%dmv" $direction [expr {round($level * 1000)}]]
}


# Noise deck of one cell in hold with its pump bias, y fed through a large
# resistor from a DC source. The resistor's noise filtered by the node's
# own capacitance integrates to kT/C whatever its value, so the printed
# noise_v (integrated output noise, V rms) is the store's kT/C with what
# the cell's devices add. The band starts far below the resistor's pole
# near 0.2 Hz. It ends at 1e15 Hz because the body resistors of the kit's
# fet models put the gate-to-body capacitance of the devices on y behind
# a resistor, and their noise still reaches y up to some 1e12 Hz.
proc mapgm::store::noise_deck {sizes corner {netlists ""}} {
    variable noiseLevel
    variable noiseResistor
    variable noiseBand

    lassign $noiseBand points start stop
    set lines [Opening "lvq store noise: integrated noise of y in hold through a large resistor" \
        $sizes $corner $netlists]

    lappend lines "* cell in hold, y fed through the resistor, VBF on VSS" \
        "Vpolb polb  0 0" \
        "Xpb   vbn vbp vdn vbf vbt vdd 0 lvq_pumpbias" \
        "Xhold x vbn vbp vdn sn spb polb sel rd 0 vdd zp zn vdd 0 lvq_cell" \
        "Vhold level 0 dc $noiseLevel ac 1" \
        "Rhold level xhold.y $noiseResistor" ""

    lappend lines .control \
        "noise v(xhold.y) vhold dec $points $start $stop" \
        "setplot noise2" \
        "let sigma = onoise_total" \
        "echo \"noise_v = \$&sigma\"" \
        .endc .end
    return [join $lines \n]
}

# sigma in V from the output of a noise run
proc mapgm::store::noise {text} {
    set sigma [Single [Figures $text] noise_v]
    if {$sigma <= 0} {
        return -code error -errorcode {MAPGM STORE FIGURE noise_v} \
            "noise_v is $sigma, not a positive number of volts"
    }
    return $sigma
}

# ----------------------------------------------------------------------------
# Store as the step sees it
# ----------------------------------------------------------------------------

# Capacitance in F of y from the store bench: the known charge injected
# into one held cell over the rise of its y less the rise of a held cell
# without it, which takes out the hold leak.
proc mapgm::store::injected {text} {
    set figures [Figures $text]
    set charge [Single $figures charge_c]
    set fed [Single $figures fed_v]
    set held [Single $figures held_v]
    if {$charge <= 0} {
        return -code error -errorcode {MAPGM STORE FIGURE charge_c} \
            "charge_c is $charge, not a positive charge"
    }
    set rise [expr {$fed - $held}]
    if {$rise <= 0} {
        return -code error -errorcode {MAPGM STORE FIGURE fed_v} \
            "the fed cell rises $fed V against $held V without the charge, so no capacitance follows"
    }
    return [expr {$charge / $rise}]
}

# ----------------------------------------------------------------------------
# Leak against the droop of the extracted cell
# ----------------------------------------------------------------------------

# Largest droop in mV/ms at one place of the sign-off's values.csv, from
# its rows "droop,WHERE,VALUE,mV/ms,NETLIST". Every droop row there must
# read as a number.
proc mapgm::store::droop {text where} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error -errorcode {MAPGM STORE DROOP HEADER} \
            "the values file does not begin with row,where,value,unit,netlist"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[lindex $fields 0] ne "droop" || [lindex $fields 1] ne $where} {
            continue
        }
        lassign $fields row place value unit
        if {[llength $fields] != 5 || $unit ne "mV/ms" || ![mapgm::ngspice::Finite $value]} {
            return -code error -errorcode [list MAPGM STORE DROOP LINE $number] \
                "values line $number is no droop in mV/ms: $line"
        }
        lappend found $value
    }
    if {![llength $found]} {
        return -code error -errorcode {MAPGM STORE DROOP MISSING} \
            "the values file has no droop at $where"
    }
    return [tcl::mathfunc::max {*}[lmap value $found {expr {abs($value)}}]]
}

# The solver's worst hold leak over the store at ff_hot, the low-cap MiM
# and the gates on y, against the largest droop of the extracted cell at
# ff_hot. Returns {predicted measured ratio}; fails outside the band.
proc mapgm::store::droop_check {sizing text band} {
    foreach key {{store leak current} {store extra} {sizes cap_w} {sizes cap_l}} {
        if {![dict exists $sizing {*}$key]} {
            return -code error -errorcode [list MAPGM STORE DROOP SIZING] \
                "the sizing result has no [join $key]"
        }
    }
    set capacitance [expr {[mim low [dict get $sizing sizes cap_w] [dict get $sizing sizes cap_l]]
        + [dict get $sizing store extra]}]
    set predicted [expr {abs([dict get $sizing store leak current]) / $capacitance}]
    set measured [droop $text "ff_hot temp=85"]
    if {[catch {mapgm::predict::agree $predicted $measured $band} ratio]} {
        return -code error -errorcode {MAPGM STORE DROOP DISAGREE} \
            "leak check failed: the solver's droop at ff_hot $ratio"
    }
    return [list $predicted $measured $ratio]
}

# ----------------------------------------------------------------------------
# Shared parts of the decks
# ----------------------------------------------------------------------------

# title, models, sizing file, cells and stimuli of a deck
proc mapgm::store::Opening {title sizes corner netlists} {
    lassign [Corner $corner] process temp vdd passive
    set lines [list $title]
    lappend lines {*}[Borrow KIT [list mapgm::ngspice::header $process $temp $passive]]
    lappend lines {*}[Cells $sizes $netlists] ""
    lappend lines {*}[Stimuli $vdd] ""
    return $lines
}

# an operating point that prints the current of each case's y source
proc mapgm::store::Currents {cases} {
    set lines [list "" .control op]
    foreach name $cases {
        lappend lines "let current = i(v$name)" "echo \"leak_$name = \$&current\""
    }
    return [concat $lines {.endc .end}]
}

# Sizing file and cell netlists. ngspice looks for a relative .include in
# the folder it runs in before the folder of the including file, and the
# later of two .param lines wins, so a sizing file included ahead of the
# cells would lose to their own "lvq_sizes.spice". The cells are therefore
# copied into the deck without that line, after the given sizing file.
proc mapgm::store::Cells {sizes netlists} {
    if {$netlists eq ""} {
        set netlists [file join [file dirname [file dirname $mapgm::home]] spice]
    }
    if {![file isfile $sizes]} {
        return -code error -errorcode [list MAPGM STORE NETLIST $sizes] \
            "sizing file $sizes does not exist"
    }
    set lines [list "* sizes" ".include [file normalize $sizes]"]
    foreach cell {lvq_pumpbias lvq_cell} {
        set path [file normalize [file join $netlists $cell.spice]]
        set defined 0
        lappend lines "" "* $cell from $path"
        foreach line [mapgm::lines $path "cell netlist" {MAPGM STORE NETLIST}] {
            if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> included]} {
                if {[file tail $included] eq "lvq_sizes.spice"} {
                    continue
                }
                set line ".include [file normalize [file join [file dirname $path] $included]]"
            }
            if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
                set defined 1
            }
            lappend lines $line
        }
        if {!$defined} {
            return -code error -errorcode [list MAPGM STORE NETLIST $path] \
                "$path defines no subcircuit $cell"
        }
    }
    return $lines
}

# Supply, references and the quiet inputs of a held cell. VBF is tied to
# VSS, which turns the distance sinks off: a deck makes no bias from kit
# devices, and the distance stage reaches y only through gates.
proc mapgm::store::Stimuli {vdd} {
    variable reference
    variable input

    return [list \
        ".param vdd  = $vdd" \
        ".param iref = $reference" \
        "" \
        "* supplies, references and hold state" \
        "Vdd   vdd   0   {vdd}" \
        "Irefn vdd   vbn {iref}" \
        "Irefp vbp   0   {iref}" \
        "Vx    x     0   $input" \
        "Vsel  sel   0   0" \
        "Vrd   rd    0   0" \
        "Vzp   zp    0   {vdd/2}" \
        "Vzn   zn    0   {vdd/2}" \
        "Vsn   sn    0   0" \
        "Vspb  spb   0   {vdd}"]
}

# process, temp, vdd and passive of a sign-off corner
proc mapgm::store::Corner {corner} {
    if {[catch {dict size $corner}]} {
        return -code error -errorcode {MAPGM STORE CORNER} \
            "a corner is a dict of process, temp and vdd, not \"$corner\""
    }
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            return -code error -errorcode [list MAPGM STORE CORNER $key] \
                "the corner has no $key"
        }
    }
    set passive [expr {[dict exists $corner passive] ? [dict get $corner passive] : "typ"}]
    if {$passive ni {typ high low}} {
        return -code error -errorcode [list MAPGM STORE PASSIVE $passive] \
            "unknown passive corner $passive: the kit has typ, high and low"
    }
    Borrow CORNER [list mapgm::kit::corner [dict get $corner process]]
    foreach key {temp vdd} {
        if {![mapgm::ngspice::Finite [dict get $corner $key]]} {
            return -code error -errorcode [list MAPGM STORE CORNER $key] \
                "the corner's $key is \"[dict get $corner $key]\", not a number"
        }
    }
    return [list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] $passive]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc mapgm::store::Figures {text} {
    return [Borrow FIGURE [list mapgm::ngspice::figures $text]]
}

# the one value printed under a name
proc mapgm::store::Single {figures name} {
    set found {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        return -code error -errorcode [list MAPGM STORE FIGURE $name] \
            "the output prints figure $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# another module's result, its failure raised under MAPGM STORE
proc mapgm::store::Borrow {kind command} {
    if {[catch {uplevel 1 $command} result options]} {
        return -code error -errorcode [list MAPGM STORE $kind {*}[dict get $options -errorcode]] $result
    }
    return $result
}

proc mapgm::store::Positive {value} {
    return [expr {[mapgm::ngspice::Finite $value] && $value > 0}]
}
