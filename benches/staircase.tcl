# ============================================================================
# staircase.tcl  staircase and LSB sources of the conversion bench
# ============================================================================
# Run from the repository root: tclsh benches/staircase.tcl
# The times are the deck's parameters start, tcode and tstep, and the rest
# levels its rest and vdd, so the printed lines hold for any timing.

set codes 68
set first 0.46875
set code  0.015625

# one source, one code a line
proc pwl {name node rest levels} {
    set lines [list [format "%-9s%-8s0 PWL(0 %s {start} %s" $name $node $rest $rest]]
    set k 0
    foreach level $levels {
        set rise [format "{start+%d*tcode+tstep}" $k]
        set fall [format "{start+%d*tcode}" [expr {$k + 1}]]
        lappend lines [format "+   %-24s %-8s %-18s %s" $rise $level $fall $level]
        incr k
    }
    lappend lines [format "+   %-24s %s)" [format "{start+%d*tcode+tstep}" $k] $rest]
    return [join $lines \n]
}

# levels of the codes
set stair {}
set lsb   {}
for {set k 0} {$k < $codes} {incr k} {
    lappend stair [format %.6f [expr {$first + $k * $code}]]
    lappend lsb   [expr {$k % 2 ? "{vdd}" : "0"}]
}

puts [pwl Vstair   stair   {{rest}} $stair]
puts [pwl Vlsbhigh lsbhigh {{vdd}}  $lsb]
puts [pwl Vlsblow  lsblow  0        $lsb]
