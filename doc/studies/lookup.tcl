# ============================================================================
# lookup.tcl  look-up between the length axis points
# ============================================================================
# Run from the repository after make char: tclsh doc/studies/lookup.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set folder  [file join $root build studies lookup]
set devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
set corners {tt ss_cold ff_hot}
set floor   1e-11

# ----------------------------------------------------------------------------
# Middle of each length segment
# ----------------------------------------------------------------------------

# The middle in 1/L of every segment of the length axis, swept at widths
# on the width axis, so that only the length is interpolated.
set axis    $mapgm::char::lengths
set middles [lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
    format %.4g [expr {2.0 / (1.0 / $low + 1.0 / $high)}]
}]
set widths {0.5 1 2 7.01}
set known [mapgm::char::corners $mapgm::char::spec]

set entries {}
foreach device $devices {
    foreach corner $corners {
        lappend entries [list $device $corner [dict get $known $corner] $widths $middles {0} \
            [file join $folder $device-$corner.tcl]]
    }
}
mapgm::char::Run $entries [file join $folder run] "tclsh doc/studies/lookup.tcl"

# worst error by segment over VGS, VDS 0.45 to 1.8 V and VSB 0, where the
# drain current is above 10 pA
foreach device $devices {
    foreach corner $corners {
        set truth [mapgm::lut::load [file join $folder $device-$corner.tcl]]
        set table [mapgm::lut::table $device $corner]
        foreach middle $middles low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            set l [lsearch -exact $middles $middle]
            set worst {0.0 0.0}
            foreach width $widths w {0 1 2 3} {
                foreach vds {0.45 0.9 1.8} d {1 2 3} {
                    foreach vgs [dict get $truth vgs] g [lsearch -all [dict get $truth vgs] *] {
                        set idW [lindex [dict get $truth id_w] $w $l 0 $d $g]
                        if {$idW * $width < $floor} {
                            continue
                        }
                        set gmId [lindex [dict get $truth gm_id] $w $l 0 $d $g]
                        set errors [list \
                            [expr {abs([mapgm::lut::lookup $table id_w $width $middle $vgs $vds] / $idW - 1.0)}] \
                            [expr {abs([mapgm::lut::lookup $table gm_id $width $middle $vgs $vds] / $gmId - 1.0)}]]
                        set worst [lmap old $worst new $errors {expr {max($old, $new)}}]
                    }
                }
            }
            dict set found "$low-$high" $device $corner $worst
        }
    }
}

puts "study lookup segment  ID/W and gm/ID worst, % (nfet_01v8, pfet_01v8, pfet_01v8_lvt at tt, ss_cold, ff_hot)"
dict for {segment byDevice} $found {
    set line [format "study lookup %-10s" $segment]
    foreach device $devices {
        foreach corner $corners {
            lassign [dict get $byDevice $device $corner] idW gmId
            append line [format " %4.1f/%3.1f" [expr {100 * $idW}] [expr {100 * $gmId}]]
        }
    }
    puts $line
}

# ----------------------------------------------------------------------------
# Steps at the bin edges
# ----------------------------------------------------------------------------

# ID/W at each edge, which ngspice takes from the bin below, against the
# bin above extrapolated to the edge from 0.4 % and 0.8 % past it, and
# 0.1 % past the edge, which still lies in the bin below. Lengths at
# W = 2 um, widths at L = 0.7 and 2 um, VDS 0.9 V, VSB 0. Where ngspice
# stops on a negative pclm at ff the edge is taken at 6.96 um.
set gates {
    tt      {nfet_01v8 0.45 pfet_01v8 0.7 pfet_01v8_lvt 0.35}
    ss_cold {nfet_01v8 0.5 pfet_01v8 0.8 pfet_01v8_lvt 0.45}
    ff_hot  {nfet_01v8 0.35 pfet_01v8 0.6 pfet_01v8_lvt 0.25}
    sf      {nfet_01v8 0.45 pfet_01v8 0.7 pfet_01v8_lvt 0.35}
    fs      {nfet_01v8 0.45 pfet_01v8 0.7 pfet_01v8_lvt 0.35}
}
set edges {L 0.5 L 1 L 1.5 L 2 L 4 L 8 W 0.55 W 1 W 3 W 5 W 7}
foreach corner [dict keys $gates] {
    set conditions [dict get $known $corner]
    set lines [list "lookup study: bin edges at $corner" \
        {*}[mapgm::ngspice::header [dict get $conditions process] [dict get $conditions temp]]]
    set probes {}
    set index 0
    foreach device $devices {
        set sign [expr {$device eq "nfet_01v8" ? 1 : -1}]
        foreach {kind edge} $edges {
            if {$kind eq "L" && $edge == 1.5 && $device ne "pfet_01v8_lvt"} {
                continue
            }
            # the bin below 0.55 um stops ngspice at ff near its edge
            if {$kind eq "W" && $edge == 0.55 && [dict get $conditions process] eq "ff"} {
                continue
            }
            foreach other [expr {$kind eq "L" ? {2} : {0.7 2}}] {
                set sizes {}
                foreach factor {1.0 1.001 1.004 1.008} {
                    incr index
                    set size [expr {$edge * $factor}]
                    if {$kind eq "W" && $edge == 7 && $factor == 1.0} {
                        set size 6.96
                    }
                    lassign [expr {$kind eq "L" ? [list $other $size] : [list $size $other]}] width length
                    lappend lines "Vg$index g$index 0 [expr {$sign * [dict get $gates $corner $device]}]" \
                        "Vd$index d$index 0 [expr {$sign * 0.9}]" \
                        "X$index d$index g$index 0 0 sky130_fd_pr__$device W=$width L=$length"
                    lappend sizes $index $width
                }
                lappend probes [list $device $kind $edge $other $sizes]
            }
        }
    }
    lappend lines .control op
    foreach probe $probes {
        foreach {index width} [lindex $probe 4] {
            lappend lines "let d$index = abs(@m.x$index.msky130_fd_pr__[lindex $probe 0]\[id\]) / $width" \
                "print d$index"
        }
    }
    lappend lines .endc .end
    set figures [mapgm::ngspice::figures [mapgm::ngspice::run [join $lines \n] \
        [file join $folder edges $corner]]]
    foreach probe $probes {
        lassign $probe device kind edge other sizes
        lassign [lmap {index width} $sizes {mapgm::ngspice::values $figures d$index}] atEdge inside near far
        set above [expr {2.0 * $near - $far}]
        puts [format "study lookup edge %-7s %-13s %s %-4s at %s %-3s step %+5.1f %%  0.1 %% past %+5.1f %%" \
            $corner $device $kind $edge [expr {$kind eq "L" ? "W" : "L"}] $other \
            [expr {100.0 * ($atEdge / $above - 1.0)}] [expr {100.0 * ($inside / $atEdge - 1.0)}]]
    }
}
