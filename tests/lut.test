# ============================================================================
# lut.test  look-up in the device tables
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require mapgm 0.1

set cases [file join $here cases]
set nfet  [mapgm::lut::load [file join $cases lut_nfet_tt.tcl]]
set pfet  [mapgm::lut::load [file join $cases lut_pfet_tt.tcl]]
set small [mapgm::lut::load [file join $cases lut_small.tcl]]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc refusal {script} {
    set failed [catch {uplevel 1 $script} message]
    list $failed [lrange $::errorCode 0 2] $message
}

# all three quantities at one point
proc point {table width length vgs vds {vsb 0}} {
    lmap quantity {id_w gm_id gds_id} {
        mapgm::lut::lookup $table $quantity $width $length $vgs $vds $vsb
    }
}

proc stored {table w l b d g} {
    lmap quantity {id_w gm_id gds_id} {lindex [dict get $table $quantity] $w $l $b $d $g}
}

# Operating points of the kit at a table corner, one instance a bias, as
# a deck. A bias is {device W L VGS VDS VSB} in magnitudes.
proc deckOf {corner biases} {
    set conditions [dict get [mapgm::char::corners $mapgm::char::spec] $corner]
    set lines [list "lut check: operating points of both polarities at $corner" \
        {*}[mapgm::ngspice::header [dict get $conditions process] [dict get $conditions temp]]]
    set index 0
    foreach bias $biases {
        lassign $bias device width length gate drain bulk
        set sign [expr {[string match nfet* $device] ? 1 : -1}]
        incr index
        lappend lines \
            "Vg$index g$index 0 [expr {$sign * $gate}]" \
            "Vd$index d$index 0 [expr {$sign * $drain}]" \
            "Vb$index b$index 0 [expr {-$sign * $bulk}]" \
            "X$index d$index g$index 0 b$index sky130_fd_pr__$device W=$width L=$length"
    }
    lappend lines ".control" "op"
    set index 0
    foreach bias $biases {
        set vector x[incr index].msky130_fd_pr__[lindex $bias 0]
        foreach quantity {id gm gds} {
            lappend lines "let $quantity$index = abs(@m.$vector\[$quantity\])"
            lappend lines "print $quantity$index"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Every bias that a test holds the look-up against is registered when the
# file is read. The first test that asks runs one deck a corner, both
# corners at once, and the others read the same run.
set registered {}
set measured {}

proc register {corner biases} {
    foreach bias $biases {
        if {![dict exists $::registered $corner] || $bias ni [dict get $::registered $corner]} {
            dict lappend ::registered $corner $bias
        }
    }
}

proc measure {} {
    if {[dict size $::measured]} {
        return
    }
    set jobs [lmap corner [dict keys $::registered] {
        list $corner [deckOf $corner [dict get $::registered $corner]] \
            [file join $::root build tests lut-$corner]
    }]
    dict for {corner text} [mapgm::ngspice::batch $jobs] {
        dict set ::measured $corner [mapgm::ngspice::figures $text]
    }
}

# id, gm or gds of one registered bias
proc operatingPoint {corner bias quantity} {
    measure
    set index [expr {[lsearch -exact [dict get $::registered $corner] $bias] + 1}]
    if {!$index} {
        error "bias $bias at $corner was not registered"
    }
    return [mapgm::ngspice::values [dict get $::measured $corner] $quantity$index]
}

# table with the curves of one VSB only
proc oneBulk {table b} {
    dict set table vsb [lindex [dict get $table vsb] $b]
    foreach quantity {id_w gm_id gds_id} {
        dict set table $quantity [lmap perWidth [dict get $table $quantity] {
            lmap perLength $perWidth {list [lindex $perLength $b]}
        }]
    }
    return $table
}

# table file of a case with one text replaced
proc caseWith {name line replacement} {
    set channel [open [file join $::cases $name.tcl] r]
    set text [read $channel]
    close $channel
    set path [makeFile "" ${name}_changed.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $line $replacement] $text]
    close $channel
    return $path
}

proc smallWith {line replacement} {
    caseWith lut_small $line $replacement
}

# loading
test lut-1.1 {a generated table has every key and the grid of its widths and lengths} -body {
    list [dict get $nfet device] [dict get $nfet corner] [dict get $nfet widths] \
        [dict get $nfet lengths] [dict get $nfet vsb] [dict get $nfet vds] \
        [llength [dict get $nfet vgs]] [llength [dict get $nfet gds_id]] \
        [llength [lindex [dict get $nfet gds_id] 1]] [llength [lindex [dict get $nfet gds_id] 1 1]] \
        [llength [lindex [dict get $nfet gds_id] 1 1 1]] [llength [lindex [dict get $nfet id_w] 1 1 1 3]]
} -result {nfet_01v8 tt {1 7} {0.5 1} {0 0.3} {0.1 0.45 0.9 1.8} 181 2 2 2 4 181}

test lut-1.2 {the pfet table reads as magnitudes over positive grids} -body {
    list [dict get $pfet polarity] [dict get $pfet widths] [dict get $pfet lengths] \
        [lindex [dict get $pfet vgs] end] \
        [expr {[lindex [dict get $pfet id_w] 0 0 1 2 end] > [lindex [dict get $pfet id_w] 0 0 1 2 0]}]
} -result {p 1 8 1.8 1}

test lut-1.3 {a missing table file fails and names it} -body {
    refusal {mapgm::lut::load [file join $cases lut_absent.tcl]}
} -match glob -result {1 {MAPGM LUT FILE} {table *lut_absent.tcl does not exist or cannot be read}}

test lut-1.4 {a value that is not a number fails with its place} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_value.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_value.tcl has gm_id at W 1 um, L 1 um, VSB 0 V, VDS 0.45 V, VGS 1 V "four", not a number}}

test lut-1.5 {a curve one value short fails} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_length.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_length.tcl gds_id at W 1 um, L 4 um, VSB 0 V, VDS 0.9 V has 2 values for 3 VGS values}}

test lut-1.6 {a missing key fails} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_key.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_key.tcl has no vds}}

test lut-1.7 {a VGS grid that does not increase fails} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_grid.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_grid.tcl has vgs "0 1 0.5", not increasing}}

test lut-1.8 {a file that is no Tcl dict fails} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_dict.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_dict.tcl is not a Tcl dict}}

test lut-1.9 {a table of the kit nokit is refused} -body {
    refusal {mapgm::lut::load [file join $cases lut_nokit.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_nokit.tcl is for another kit: unknown kit nokit: mapgm supports sky130A}}

test lut-1.10 {a VSB list that is no list of numbers fails} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_vsb.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_vsb.tcl has vsb value "0,3", not a number}}

test lut-1.11 {curves without the VSB level fail} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_nesting.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_nesting.tcl id_w at W 1 um, L 1 um has 2 values for 1 VSB values}}

test lut-1.12 {a VSB grid from just below 0 V fails and one from 0 V loads} -body {
    list [refusal {mapgm::lut::load [smallWith "vsb       {0 0.3}" "vsb       {-0.001 0.3}"]}] \
        [dict get $small vsb]
} -cleanup {
    removeFile lut_small_changed.tcl
} -match glob -result {{1 {MAPGM LUT TABLE} {table *lut_small_changed.tcl has vsb "-0.001 0.3", not magnitudes from 0 V}} {0 0.3}}

test lut-1.13 {a VSB grid that does not increase fails} -body {
    refusal {mapgm::lut::load [smallWith "vsb       {0 0.3}" "vsb       {0.3 0}"]}
} -cleanup {
    removeFile lut_small_changed.tcl
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_small_changed.tcl has vsb "0.3 0", not increasing}}

test lut-1.14 {a table of the earlier form without a width axis is refused} -body {
    refusal {mapgm::lut::load [file join $cases lut_nowidths.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_nowidths.tcl has no widths}}

test lut-1.15 {a width axis that does not increase fails} -body {
    refusal {mapgm::lut::load [file join $cases lut_garbled_widths.tcl]}
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_garbled_widths.tcl has widths "1 0.5", not increasing}}

test lut-1.16 {a width axis from 0 um fails} -body {
    refusal {mapgm::lut::load [smallWith "widths    {1 4}" "widths    {0 4}"]}
} -cleanup {
    removeFile lut_small_changed.tcl
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_small_changed.tcl has widths "0 4", not positive}}

test lut-1.16a {an ID/W of zero and a gds/ID of Inf are refused by place} -body {
    list [lindex [refusal {mapgm::lut::load [smallWith "{1e-12 1e-8 1e-5}" "{1e-12 0 1e-5}"]}] 2] \
        [lindex [refusal {mapgm::lut::load [smallWith "{0.5 0.2 0.1}" "{0.5 Inf 0.1}"]}] 2]
} -cleanup {
    removeFile lut_small_changed.tcl
} -match glob -result {{table *lut_small_changed.tcl has id_w at W 1 um, L 1 um, VSB 0 V, VDS 0.45 V, VGS 0.5 V of 0, not positive}\
    {table *lut_small_changed.tcl has gds_id at W 1 um, L 1 um, VSB 0 V, VDS 0.45 V, VGS 0.5 V "Inf", not a number}}

test lut-1.17 {curves of two widths read for three fail} -body {
    refusal {mapgm::lut::load [smallWith "widths    {1 4}" "widths    {1 4 8}"]}
} -cleanup {
    removeFile lut_small_changed.tcl
} -match glob -result {1 {MAPGM LUT TABLE} {table *lut_small_changed.tcl id_w has 2 values for 3 widths}}

test lut-1.18 {a table that mapgm char wrote is taken by its crc32, and one changed after is refused} -body {
    list [dict get [mapgm::lut::load [file join $cases lut_nfet_tt.tcl]] lengths] \
        [lindex [refusal {mapgm::lut::load [caseWith lut_nfet_tt 8.006435e-14 8.006436e-14]}] 2] \
        [lindex [refusal {mapgm::lut::load [caseWith lut_nfet_tt 8.006435e-14 four]}] 2] \
        [lindex [refusal {mapgm::lut::load [caseWith lut_nfet_tt "# crc32 2904115647" "# crc32 2904115648"]}] 2]
} -cleanup {
    removeFile lut_nfet_tt_changed.tcl
} -match glob -result {{0.5 1}\
    {table *lut_nfet_tt_changed.tcl does not match its crc32 2904115647: it was changed after mapgm char wrote it}\
    {table *lut_nfet_tt_changed.tcl has id_w at W 1 um, L 0.5 um, VSB 0 V, VDS 0.1 V, VGS 0 V "four", not a number}\
    {table *lut_nfet_tt_changed.tcl does not match its crc32 2904115648: it was changed after mapgm char wrote it}}

# tables by device and corner
test lut-2.1 {a table is found by device and corner} -setup {
    set folder [makeDirectory luttables]
    file copy [file join $cases lut_nfet_tt.tcl] [file join $folder nfet_01v8-tt.tcl]
} -body {
    dict get [mapgm::lut::table nfet_01v8 tt $folder] lengths
} -cleanup {
    removeDirectory luttables
} -result {0.5 1}

test lut-2.2 {a table holding another corner is refused} -setup {
    set folder [makeDirectory luttables]
    file copy [file join $cases lut_nfet_tt.tcl] [file join $folder nfet_01v8-ss.tcl]
} -body {
    mapgm::lut::table nfet_01v8 ss $folder
} -cleanup {
    removeDirectory luttables
} -returnCodes error -match glob -result {table *nfet_01v8-ss.tcl holds nfet_01v8 at tt}

test lut-2.3 {a missing table names the command that builds it} -body {
    refusal {mapgm::lut::table pfet_01v8_lvt ff_hot [file join $cases nochar]}
} -match glob -result {1 {MAPGM LUT MISSING} {no table *nochar/pfet_01v8_lvt-ff_hot.tcl for pfet_01v8_lvt at ff_hot: it is built by make char}}

test lut-2.4 {an unknown device is refused by name} -body {
    refusal {mapgm::lut::table nfet_03v3 tt}
} -match glob -result {1 {MAPGM KIT DEVICE} {unknown device nfet_03v3:*}}

test lut-2.5 {an unknown corner is refused with the seven names} -body {
    refusal {mapgm::lut::table nfet_01v8 tt_hot}
} -result {1 {MAPGM LUT CORNER} {unknown corner tt_hot: the tables are at tt, ss, ff, sf, fs, ss_cold, ff_hot}}

# biases against ngspice
# Off the VGS grid on the small tables; at widths on the width axis and
# between its points; and near the middle in 1/L of segments of the
# length axis, alone and with a width between its points, in weak and in
# moderate inversion at tt and at ss_cold.
set offGrid {
    {nfet_01v8 1 1 0.655 0.9 0} {pfet_01v8 1 8 0.555 0.45 0}
    {nfet_01v8 7 1 0.655 0.9 0.3} {pfet_01v8 1 8 0.555 0.45 0.3}
    {nfet_01v8 7 0.5 0.345 1.8 0.3}
}
set wideBiases {{pfet_01v8 1 1 0.79 0.9 0} {pfet_01v8 4 1 0.79 0.9 0} {pfet_01v8 40 1 0.79 0.9 0}}
set narrowBiases {
    {nfet_01v8 0.5 1 0.4 0.9 0} {nfet_01v8 0.5 4 0.7 0.9 0.3}
    {nfet_01v8 60 1 0.4 0.9 0} {nfet_01v8 60 4 0.7 0.9 0.3}
    {nfet_01v8 0.96 16 0.275 0.8 0.26} {pfet_01v8 1.27 16 0.565 0.8 0}
}
set edgeBiases {{pfet_01v8_lvt 52.62 1.5 0.3 0.45 0} {nfet_01v8 1 1.5 0.3 0.45 0}}
set lengthPoints {
    {1 0.38} {1 0.46} {1 0.52} {1 0.57} {1 0.65} {1 0.77} {1 0.92}
    {1 1.2} {1 1.7} {1 2.4} {1 3.4} {1 4.8} {1 6.9} {1 10.7}
}
set bothPoints {{1.5 0.77} {6 2.4} {40 10.7} {0.5 4.8} {40 1.2}}
set edgePoints {{0.49 16} {0.5 4} {1.5 0.7}}
set gatesAt {
    tt      {nfet_01v8 {0.4 0.6} pfet_01v8 {0.65 0.85} pfet_01v8_lvt {0.3 0.5}}
    ss_cold {nfet_01v8 {0.5 0.7} pfet_01v8 {0.8 1.0} pfet_01v8_lvt {0.45 0.65}}
}
set built {}

proc lengthBiases {corner} {
    set biases {}
    foreach device {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
        foreach gate [dict get $::gatesAt $corner $device] {
            foreach point [concat $::lengthPoints $::bothPoints $::edgePoints] {
                lassign $point width length
                lappend biases [list $device $width $length $gate 0.9 0]
            }
        }
    }
    return $biases
}

register tt [concat $offGrid $wideBiases $narrowBiases $edgeBiases [lengthBiases tt]]
register ss_cold [lengthBiases ss_cold]

test lut-3.1 {look-ups off the VGS grid at VSB 0 and 0.3 V agree with operating points within 1 %} -body {
    set found {}
    foreach bias $offGrid {
        lassign $bias device width length gate drain bulk
        set table [expr {$device eq "nfet_01v8" ? $nfet : $pfet}]
        lassign [point $table $width $length $gate $drain $bulk] idW gmId gdsId
        lassign [lmap quantity {id gm gds} {operatingPoint tt $bias $quantity}] id gm gds
        lappend found [list [near $idW [expr {$id / $width}] 0.01] [near $gmId [expr {$gm / $id}] 0.01] \
            [near $gdsId [expr {$gds / $id}] 0.01]]
    }
    set found
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

# subthreshold
test lut-4.1 {deep below threshold gm/ID is the slope of ln(ID/W) and n lies in 1.1 to 2} -body {
    set idW [lindex [dict get $nfet id_w] 0 1 0 2]
    set slope [expr {(log([lindex $idW 16]) - log([lindex $idW 14])) / 0.02}]
    set thermal [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    set factor [expr {1.0 / ($slope * $thermal)}]
    list [near [mapgm::lut::lookup $nfet gm_id 1 1 0.15 0.9] $slope 0.02] \
        [expr {$factor > 1.1 && $factor < 2.0}]
} -result {1 1}

# interpolation
test lut-5.1 {grid points return the stored values} -body {
    set found {}
    foreach value [concat [point $nfet 1 1 0.65 0.9] [point $nfet 1 1 0.65 0.9 0.3]] \
            expected [concat [stored $nfet 0 1 0 2 65] [stored $nfet 0 1 1 2 65]] {
        lappend found [near $value $expected 1e-12]
    }
    set found
} -result {1 1 1 1 1 1}

test lut-5.2 {halfway between two VGS points lies between their values} -body {
    lmap value [point $nfet 1 0.5 0.305 0.45] low [stored $nfet 0 0 0 1 30] high [stored $nfet 0 0 0 1 31] {
        expr {$value > min($low, $high) && $value < max($low, $high)}
    }
} -result {1 1 1}

test lut-5.3 {between two lengths lies between their values} -body {
    lmap value [point $nfet 1 0.7 0.9 1.8] short [point $nfet 1 0.5 0.9 1.8] long [point $nfet 1 1 0.9 1.8] {
        expr {$value > min($short, $long) && $value < max($short, $long)}
    }
} -result {1 1 1}

test lut-5.4 {ID/W is geometric in VGS, ID.L/W geometric in 1/L, the others linear} -body {
    list [format %.4g [mapgm::lut::lookup $small id_w 1 1 0.25 0.45]] \
        [format %.4g [mapgm::lut::lookup $small id_w 1 2 0.5 0.45]] \
        [format %.4g [mapgm::lut::lookup $small gds_id 1 1 0 0.675]] \
        [format %.4g [mapgm::lut::lookup $small gm_id 1 1 0.75 0.9]]
} -result {1e-10 2.714e-09 0.4 12}

test lut-5.5 {halfway between two VSB values lies between their values} -body {
    set found {}
    foreach {table length vgs vds} [list $nfet 1 0.45 0.9 $nfet 0.5 1.2 0.1 $pfet 8 0.6 1.8] {
        foreach value [point $table 1 $length $vgs $vds 0.15] \
                low [point $table 1 $length $vgs $vds 0] high [point $table 1 $length $vgs $vds 0.3] {
            lappend found [expr {$value > min($low, $high) && $value < max($low, $high)}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test lut-5.6 {ID/W is geometric in VSB, the others linear} -body {
    list [format %.4g [mapgm::lut::lookup $small id_w 1 1 0.5 0.45 0.15]] \
        [format %.4g [mapgm::lut::lookup $small id_w 1 2 0.5 0.45 0.15]] \
        [format %.4g [mapgm::lut::lookup $small gm_id 1 1 0.5 0.45 0.15]] \
        [format %.4g [mapgm::lut::lookup $small gds_id 1 1 0 0.45 0.15]]
} -result {1e-09 2.714e-10 21 0.6}

test lut-5.8 {ID/W is geometric in 1/W, the others linear, and the widths return their own} -body {
    list [format %.4g [mapgm::lut::lookup $small id_w 2 1 0.5 0.45]] \
        [format %.4g [mapgm::lut::lookup $small gm_id 2 1 0.5 0.45]] \
        [format %.4g [mapgm::lut::lookup $small gds_id 2 1 0.5 0.45]] \
        [format %.4g [mapgm::lut::lookup $small id_w 4 1 0.5 0.45]] \
        [format %.4g [mapgm::lut::lookup $small gm_id 1 1 0.5 0.45]]
} -result {2.5e-09 22 0.4 1.25e-09 20}

test lut-5.9 {between two widths lies between their values} -body {
    lmap value [point $nfet 3 1 0.6 0.9] narrow [point $nfet 1 1 0.6 0.9] wide [point $nfet 7 1 0.6 0.9] {
        expr {$value > min($narrow, $wide) && $value < max($narrow, $wide)}
    }
} -result {1 1 1}

test lut-5.10 {the VGS of a gm/ID on round numbers between two widths} -body {
    mapgm::lut::vgs $small 14 2 2 0.6
} -result 0.75

test lut-5.7 {at a fixed VGS ID/W falls as VSB rises, for both polarities} -body {
    set found {}
    foreach {table length vds} [list $nfet 1 0.9 $nfet 0.5 0.1 $pfet 8 0.9] {
        foreach vgs {0.2 0.5 0.9 1.8} {
            set currents [lmap vsb {0 0.1 0.2 0.3} {mapgm::lut::lookup $table id_w 1 $length $vgs $vds $vsb}]
            lappend found [expr {$currents eq [lsort -real -decreasing -unique $currents]}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# bounds
test lut-6.1 {a point just past each edge is refused with the table's bounds} -body {
    lmap point {{1 1 -0.001 0.9} {1 1 1.801 0.9} {1 0.499 0.5 0.9} {1 1.001 0.5 0.9} {1 1 0.5 0.099}
                {1 1 0.5 1.801} {1 1 0.5 0.9 -0.001} {1 1 0.5 0.9 0.301} {0.999 1 0.5 0.9} {7.001 1 0.5 0.9}} {
        lindex [refusal {mapgm::lut::lookup $nfet gm_id {*}$point}] 2
    }
} -result {{nfet_01v8 at tt: VGS -0.001 V is outside the table's 0 to 1.8 V}\
    {nfet_01v8 at tt: VGS 1.801 V is outside the table's 0 to 1.8 V}\
    {nfet_01v8 at tt: L 0.499 um is outside the table's 0.5 to 1 um}\
    {nfet_01v8 at tt: L 1.001 um is outside the table's 0.5 to 1 um}\
    {nfet_01v8 at tt: VDS 0.099 V is outside the table's 0.1 to 1.8 V}\
    {nfet_01v8 at tt: VDS 1.801 V is outside the table's 0.1 to 1.8 V}\
    {nfet_01v8 at tt: VSB -0.001 V is outside the table's 0 to 0.3 V}\
    {nfet_01v8 at tt: VSB 0.301 V is outside the table's 0 to 0.3 V}\
    {nfet_01v8 at tt: W 0.999 um is outside the table's 1 to 7 um}\
    {nfet_01v8 at tt: W 7.001 um is outside the table's 1 to 7 um}}

test lut-6.2 {edges themselves are inside} -body {
    llength [concat [point $nfet 1 0.5 0 0.1] [point $nfet 7 1 1.8 1.8 0.3]]
} -result 6

test lut-6.3 {a table of one length takes that length only} -body {
    refusal {mapgm::lut::lookup $pfet id_w 1 4 0.5 0.9}
} -result {1 {MAPGM LUT RANGE} {pfet_01v8 at tt: L 4 um is outside the table's 8 to 8 um}}

test lut-6.8 {a table of one width takes that width only, at the look-up and at a gm/ID} -body {
    list [refusal {mapgm::lut::lookup $pfet id_w 1.01 8 0.5 0.9}] \
        [lindex [refusal {mapgm::lut::vgs $pfet 20 0.99 8 0.9}] 2]
} -result {{1 {MAPGM LUT RANGE} {pfet_01v8 at tt: W 1.01 um is outside the table's 1 to 1 um}}\
    {pfet_01v8 at tt: W 0.99 um is outside the table's 1 to 1 um}}

test lut-6.9 {a width that is no number is refused} -body {
    refusal {mapgm::lut::lookup $nfet id_w 1,5 1 0.5 0.9}
} -result {1 {MAPGM LUT VALUE} {W "1,5" is not a number}}

test lut-6.4 {an unknown quantity is refused} -body {
    refusal {mapgm::lut::lookup $nfet gm 1 1 0.5 0.9}
} -result {1 {MAPGM LUT QUANTITY} {unknown quantity gm: the tables hold id_w, gm_id, gds_id}}

test lut-6.5 {a bias that is no number is refused} -body {
    refusal {mapgm::lut::lookup $nfet id_w 1 1 half 0.9}
} -result {1 {MAPGM LUT VALUE} {VGS "half" is not a number}}

test lut-6.6 {a table of one VSB takes that VSB only} -body {
    set one [oneBulk $nfet 1]
    list [expr {[mapgm::lut::lookup $one id_w 1 1 0.5 0.9 0.3] == [mapgm::lut::lookup $nfet id_w 1 1 0.5 0.9 0.3]}] \
        [refusal {mapgm::lut::lookup $one id_w 1 1 0.5 0.9}] \
        [lindex [refusal {mapgm::lut::vgs $one 15 1 1 0.9 0.299}] 2]
} -result {1 {1 {MAPGM LUT RANGE} {nfet_01v8 at tt: VSB 0 V is outside the table's 0.3 to 0.3 V}}\
    {nfet_01v8 at tt: VSB 0.299 V is outside the table's 0.3 to 0.3 V}}

test lut-6.7 {a VSB that is no number is refused} -body {
    refusal {mapgm::lut::at_gmid $nfet id_w 15 1 1 0.9 0,3}
} -result {1 {MAPGM LUT VALUE} {VSB "0,3" is not a number}}

# VGS at a gm/ID
test lut-7.1 {gm/ID on the flat top is refused with the unique range} -body {
    refusal {mapgm::lut::vgs $nfet 25.5 1 0.5 0.9}
} -result {1 {MAPGM LUT FLAT} {nfet_01v8 at tt: gm/ID 25.5 1/V at W 1 um, L 0.5 um, VDS 0.9 V, VSB 0 V lies on the flat top of the curve, within 5 % of its peak of 25.89 1/V, where VGS is not unique: the table gives a unique VGS for gm/ID 1.253 to 24.59 1/V}}

test lut-7.2 {gm/ID below the curve at the highest VGS is outside the table} -body {
    refusal {mapgm::lut::vgs $nfet 1.0 1 1 0.9}
} -result {1 {MAPGM LUT RANGE} {nfet_01v8 at tt: gm/ID 1 1/V at W 1 um, L 1 um, VDS 0.9 V, VSB 0 V is below the curve's 1.167 1/V at the highest VGS, outside the table: the table gives a unique VGS for gm/ID 1.167 to 28.06 1/V}}

test lut-7.3 {gm/ID above the peak is outside the table} -body {
    lrange [refusal {mapgm::lut::vgs $nfet 31 1 1 0.9}] 0 1
} -result {1 {MAPGM LUT RANGE}}

test lut-7.4 {gm/ID where the pfet curve rises again is refused} -body {
    refusal {mapgm::lut::vgs $pfet 17.2 1 8 0.9}
} -result {1 {MAPGM LUT UNIQUE} {pfet_01v8 at tt: gm/ID 17.2 1/V at W 1 um, L 8 um, VDS 0.9 V, VSB 0 V is reached at more than one VGS where the curve rises again: the table gives a unique VGS for gm/ID 2.268 to 17.18 and 17.27 to 29.34 1/V}}

test lut-7.5 {gm/ID inside comes back from the VGS found within 0.5 %} -body {
    set found {}
    foreach {table gmid length vds} [list $nfet 15 1 0.9 $nfet 24 0.5 0.1 $nfet 4 1 1.8 $pfet 20 8 0.6] {
        set vgs [mapgm::lut::vgs $table $gmid 1 $length $vds]
        lappend found [near [mapgm::lut::lookup $table gm_id 1 $length $vgs $vds] $gmid 0.005]
    }
    set found
} -result {1 1 1 1}

test lut-7.6 {between two lengths VGS lies between the lengths' own} -body {
    set short [mapgm::lut::vgs $nfet 15 1 0.5 0.9]
    set long  [mapgm::lut::vgs $nfet 15 1 1 0.9]
    set vgs   [mapgm::lut::vgs $nfet 15 1 0.7 0.9]
    expr {$vgs > min($short, $long) && $vgs < max($short, $long)}
} -result 1

test lut-7.7 {the solution on round numbers} -body {
    mapgm::lut::vgs $small 12 1 2 0.6
} -result 0.75

test lut-7.8 {ID/W and gds/ID at a gm/ID} -body {
    set vgs [mapgm::lut::vgs $nfet 15 1 1 0.9]
    list [expr {[mapgm::lut::at_gmid $nfet id_w 15 1 1 0.9] == [mapgm::lut::lookup $nfet id_w 1 1 $vgs 0.9]}] \
        [expr {[mapgm::lut::at_gmid $nfet gds_id 15 1 1 0.9] == [mapgm::lut::lookup $nfet gds_id 1 1 $vgs 0.9]}]
} -result {1 1}

test lut-7.9 {at_gmid refuses an unknown quantity} -body {
    lrange [refusal {mapgm::lut::at_gmid $nfet gds 15 1 1 0.9}] 0 1
} -result {1 {MAPGM LUT QUANTITY}}

test lut-7.10 {the solution on round numbers between two VSB values} -body {
    mapgm::lut::vgs $small 12.75 1 2 0.6 0.15
} -result 0.75

test lut-7.11 {a gm/ID comes back within 0.5 % at VSB off the grid} -body {
    set found {}
    foreach {table gmid length vds vsb} [list $nfet 15 1 0.9 0.3 $nfet 20 0.5 0.45 0.12 $pfet 20 8 0.6 0.21] {
        set vgs [mapgm::lut::vgs $table $gmid 1 $length $vds $vsb]
        lappend found [near [mapgm::lut::lookup $table gm_id 1 $length $vgs $vds $vsb] $gmid 0.005]
    }
    set found
} -result {1 1 1}

test lut-7.12 {the VGS of a gm/ID rises with VSB, for both polarities} -body {
    lmap {table length} [list $nfet 1 $nfet 0.5 $pfet 8] {
        set gates [lmap vsb {0 0.15 0.3} {mapgm::lut::vgs $table 18 1 $length 0.9 $vsb}]
        expr {$gates eq [lsort -real -increasing -unique $gates]}
    }
} -result {1 1 1}

test lut-7.13 {ID/W at a gm/ID and a VSB is the look-up at the VGS found} -body {
    set vgs [mapgm::lut::vgs $pfet 20 1 8 0.9 0.3]
    expr {[mapgm::lut::at_gmid $pfet id_w 20 1 8 0.9 0.3] == [mapgm::lut::lookup $pfet id_w 1 8 $vgs 0.9 0.3]}
} -result 1

# tables by width against ngspice
# The tables of make char, at tt. The kit bins its models in width, so
# ID/W of one finger falls by a factor of 4.6 from 1 to 40 um at the same
# bias. Widths on the axis and between its points are both taken.
set wide [dict create \
    nfet_01v8     [mapgm::lut::table nfet_01v8 tt] \
    pfet_01v8     [mapgm::lut::table pfet_01v8 tt] \
    pfet_01v8_lvt [mapgm::lut::table pfet_01v8_lvt tt]]
dict set built tt $wide

proc byWidth {biases tolerance} {
    set found {}
    foreach bias $biases {
        lassign $bias device width length gate drain bulk
        lassign [point [dict get $::wide $device] $width $length $gate $drain $bulk] idW gmId
        set id [operatingPoint tt $bias id]
        set gm [operatingPoint tt $bias gm]
        lappend found [list [near $idW [expr {$id / $width}] $tolerance] \
            [near $gmId [expr {$gm / $id}] $tolerance]]
    }
    return $found
}

test lut-8.1 {pfet_01v8 at L 1 um and VSG 0.79 V reads ID/W and gm/ID at W 1, 4 and 40 um within 2 %} -body {
    list [byWidth $wideBiases 0.02] [lmap bias $wideBiases {
        format %.2f [expr {1e9 * [operatingPoint tt $bias id] / [lindex $bias 1]}]
    }]
} -result {{{1 1} {1 1} {1 1}} {8.83 2.94 1.90}}

test lut-8.2 {narrow and wide nfets and the pump sources read within 2 % between the axis points} -body {
    byWidth $narrowBiases 0.02
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test lut-8.3 {a width past either end of the axis is refused with its bounds} -body {
    lmap width {0.41 201} {
        lindex [refusal {mapgm::lut::lookup [dict get $wide pfet_01v8] id_w $width 1 0.79 0.9}] 2
    }
} -result {{pfet_01v8 at tt: W 0.41 um is outside the table's 0.42 to 200 um}\
    {pfet_01v8 at tt: W 201 um is outside the table's 0.42 to 200 um}}

test lut-8.4 {pfet_01v8_lvt and nfet_01v8 at L 1.5 um, a length bin edge of pfet_01v8_lvt, read ID/W within 2 %} -body {
    byWidth $edgeBiases 0.02
} -result {{1 1} {1 1}}

# integer and real arguments
# Every axis of this table has two integer points, and an integer between
# them must read as the same value written as a real, and not as the
# lower point. At W or L of 3 um the weight of the second point is 2/3.
set integer [mapgm::lut::load [file join $cases lut_integer.tcl]]

test lut-9.1 {each axis reads an integer between two integer points as the same value written as a real} -body {
    set found {}
    foreach {whole real} {
        {3 2 0 1 0} {3.0 2 0 1 0}
        {2 3 0 1 0} {2 3.0 0 1 0}
        {2 2 1 1 0} {2 2 1.0 1 0}
        {2 2 0 2 0} {2 2 0 2.0 0}
        {2 2 0 1 1} {2 2 0 1 1.0}
    } {
        lassign $whole width length vgs vds vsb
        set wholeValues [point $integer $width $length $vgs $vds $vsb]
        lassign $real width length vgs vds vsb
        set realValues [point $integer $width $length $vgs $vds $vsb]
        lappend found [expr {$wholeValues eq $realValues}] [lmap value $wholeValues {format %.4g $value}]
    }
    set found
} -result {1 {6.3e-10 22 0.7} 1 {6.667e-10 22 0.7} 1 {1e-08 15 0.7} 1 {1.414e-09 21 0.6} 1 {3.162e-10 21 0.55}}

test lut-9.2 {the VGS of a gm/ID reads an integer width, length, VDS and VSB as the same value written as a real} -body {
    lmap {whole real} {
        {3 2 1 0} {3.0 2 1 0}
        {2 3 1 0} {2 3.0 1 0}
        {2 2 2 0} {2 2 2.0 0}
        {2 2 1 1} {2 2 1 1.0}
    } {
        set wholeVgs [mapgm::lut::vgs $integer 15 {*}$whole]
        list [expr {$wholeVgs == [mapgm::lut::vgs $integer 15 {*}$real]}] [format %.4g $wholeVgs]
    }
} -result {{1 1.4} {1 1.4} {1 1.2} {1 1.2}}

test lut-9.3 {mapgm lut answers an integer length between two integer axis points as the real one} -body {
    set command [file join $root bin mapgm]
    set whole [exec tclsh $command lut nfet_01v8 tt 2 5 0.9 20]
    list [expr {$whole eq [exec tclsh $command lut nfet_01v8 tt 2 5.0 0.9 20]}] \
        [expr {$whole ne [exec tclsh $command lut nfet_01v8 tt 2 4 0.9 20]}]
} -result {1 1}

# lengths between the axis points against ngspice
# A result lists each point whose ID/W or gm/ID is more than 2 % off,
# with both errors.
proc byLength {corner points} {
    set outside {}
    foreach bias [lengthBiases $corner] {
        lassign $bias device width length gate drain bulk
        if {[list $width $length] ni $points} {
            continue
        }
        if {![dict exists $::built $corner $device]} {
            dict set ::built $corner $device [mapgm::lut::table $device $corner]
        }
        lassign [point [dict get $::built $corner $device] $width $length $gate $drain $bulk] idW gmId
        set id [operatingPoint $corner $bias id]
        set gm [operatingPoint $corner $bias gm]
        set idError [expr {100.0 * ($idW * $width / $id - 1.0)}]
        set gmError [expr {100.0 * ($gmId * $id / $gm - 1.0)}]
        if {abs($idError) > 2.0 || abs($gmError) > 2.0} {
            lappend outside [format "%s W %g L %g VGS %g: ID/W %+.1f %%, gm/ID %+.1f %%" \
                $device $width $length $gate $idError $gmError]
        }
    }
    return $outside
}

test lut-10.1 {at tt, ID/W and gm/ID between the length axis points are within 2 %} -body {
    byLength tt $lengthPoints
} -result {}

test lut-10.2 {at ss_cold, ID/W and gm/ID between the length axis points are within 2 %} -body {
    byLength ss_cold $lengthPoints
} -result {}

test lut-10.4 {at tt, ID/W and gm/ID between the points of both length and width are within 2 %} -body {
    byLength tt $bothPoints
} -result {}

test lut-10.5 {at ss_cold, ID/W and gm/ID between the points of both length and width are within 2 %} -body {
    byLength ss_cold $bothPoints
} -result {}

# At the ss and ff processes the kit's models step across a width bin
# edge, by up to 16 % at 0.55 um and 5 % at 1 um at ss_cold. The width
# axis holds the end of the bin below 0.55 um at 0.5 um and its start at
# 0.56 um, and one point at 1 um. The down pump source is 0.49 um wide.
test lut-10.6 {at ss_cold, widths between the axis points next to the bin edges at 0.55 and 1 um read within 2 %} -body {
    byLength ss_cold $edgePoints
} -result {}

test lut-10.7 {at tt, widths between the axis points next to the bin edges at 0.55 and 1 um read within 2 %} -body {
    byLength tt $edgePoints
} -result {}

test lut-10.3 {a length past either end of the axis is refused with its bounds} -body {
    lmap length {0.34 16.1} {
        lindex [refusal {mapgm::lut::lookup [dict get $wide pfet_01v8] id_w 1 $length 0.79 0.9}] 2
    }
} -result {{pfet_01v8 at tt: L 0.34 um is outside the table's 0.35 to 16 um}\
    {pfet_01v8 at tt: L 16.1 um is outside the table's 0.35 to 16 um}}

cleanupTests
