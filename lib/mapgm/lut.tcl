# ============================================================================
# lut.tcl  look-up in the device tables
# ============================================================================

namespace eval mapgm::lut {
    namespace export load table lookup vgs at_gmid

    variable tables [file join [file dirname [file dirname $mapgm::home]] build char]

    variable keys {kit library device model polarity corner section temp vdd options
                   widths lengths vsb vds vgs units id_w gm_id gds_id}
    variable quantities {id_w gm_id gds_id}
    variable axes {widths {W um} lengths {L um} vsb {VSB V} vgs {VGS V} vds {VDS V}}

    # Within 5 % of its peak gm/ID hardly moves with VGS. In nfet_01v8 at
    # tt (L 1 um, VDS 0.9 V, VSB 0) a change of 1 % of gm/ID there moves
    # VGS by 17 to 48 mV, and 99 % to 95 % of the peak spans 115 mV, so no
    # VGS is given for that part of the curve.
    variable flat 0.05
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Table file, checked for every key, shape and value. A table that mapgm
# char wrote carries the crc32 of its text, and where that still holds
# its shape and values are those that the writer checked, so they are
# not read one by one again, which would take three quarters of the
# load. A table whose crc32 no longer holds is refused.
proc mapgm::lut::load {path} {
    variable keys
    variable quantities

    set lines [mapgm::lines $path table {MAPGM LUT FILE}]
    set table [Body $lines]
    if {[catch {dict size $table}]} {
        Refuse $path "is not a Tcl dict"
    }
    foreach key $keys {
        if {![dict exists $table $key]} {
            Refuse $path "has no $key"
        }
    }

    # the kit by name only, so that a look-up needs no installed kit
    if {[catch {mapgm::kit::root [dict get $table kit]} message options]
            && [lrange [dict get $options -errorcode] 0 2] eq {MAPGM KIT NAME}} {
        Refuse $path "is for another kit: $message"
    }
    if {[catch {mapgm::kit::model [dict get $table device]} model]} {
        Refuse $path "is for another device: $model"
    }
    if {[dict get $table model] ne $model} {
        Refuse $path "has model [dict get $table model] for device [dict get $table device]"
    }

    foreach key {temp vdd} {
        Number $path $key [dict get $table $key]
    }
    foreach axis {widths lengths vsb vgs vds} {
        Grid $path $table $axis
    }
    set sum [lsearch -inline -regexp $lines {^# crc32 }]
    if {$sum ne "" && [lindex $sum 2] eq [zlib crc32 $table]} {
        return $table
    }
    foreach quantity $quantities {
        Values $path $table $quantity
    }
    if {$sum ne ""} {
        Refuse $path "does not match its [lrange $sum 1 2]: it was changed after mapgm char wrote it"
    }
    return $table
}

# the text of a table file less its comment lines
proc mapgm::lut::Body {lines} {
    join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n
}

# table by device and corner
proc mapgm::lut::table {device corner {folder ""}} {
    variable tables

    mapgm::kit::model $device
    set corners [dict keys [mapgm::char::corners $mapgm::char::spec]]
    if {$corner ni $corners} {
        return -code error -errorcode [list MAPGM LUT CORNER $corner] \
            "unknown corner $corner: the tables are at [join $corners {, }]"
    }
    if {$folder eq ""} {
        set folder $tables
    }
    set path [file join $folder $device-$corner.tcl]
    if {![file exists $path]} {
        return -code error -errorcode [list MAPGM LUT MISSING $path] \
            "no table $path for $device at $corner: it is built by make char"
    }
    set table [load $path]
    if {[dict get $table device] ne $device || [dict get $table corner] ne $corner} {
        Refuse $path "holds [dict get $table device] at [dict get $table corner]"
    }
    return $table
}

proc mapgm::lut::Refuse {path reason} {
    return -code error -errorcode [list MAPGM LUT TABLE $path] "table $path $reason"
}

proc mapgm::lut::Number {path what value} {
    if {![mapgm::ngspice::Finite $value]} {
        Refuse $path "has $what \"$value\", not a number"
    }
}

# finite, increasing, positive for widths and lengths and from 0 for VSB
proc mapgm::lut::Grid {path table axis} {
    set grid [dict get $table $axis]
    if {![string is list $grid] || [llength $grid] < ($axis eq "vgs" ? 2 : 1)} {
        Refuse $path "has too few $axis"
    }
    set previous ""
    foreach value $grid {
        Number $path "$axis value" $value
        if {$previous ne "" && $value <= $previous} {
            Refuse $path "has $axis \"$grid\", not increasing"
        }
        if {$axis in {widths lengths} && $value <= 0} {
            Refuse $path "has $axis \"$grid\", not positive"
        }
        if {$axis eq "vsb" && $value < 0} {
            Refuse $path "has vsb \"$grid\", not magnitudes from 0 V"
        }
        set previous $value
    }
}

# One list per width, of one list per length, of one list per VSB, of
# one list per VDS, each over VGS. A curve that sorts as reals with its
# least and greatest finite, and positive for ID/W, holds numbers only;
# any other curve is read value by value for the place of the first bad
# one. A sort takes less than half the time of min and max.
proc mapgm::lut::Values {path table quantity} {
    set widths  [dict get $table widths]
    set lengths [dict get $table lengths]
    set vsb     [dict get $table vsb]
    set vds     [dict get $table vds]
    set vgs     [dict get $table vgs]

    set curves [dict get $table $quantity]
    Count $path $curves $widths "$quantity has" widths
    foreach width $widths perWidth $curves {
        Count $path $perWidth $lengths "$quantity at W $width um has" lengths
        foreach length $lengths perLength $perWidth {
            Count $path $perLength $vsb "$quantity at W $width um, L $length um has" "VSB values"
            foreach bulk $vsb perBulk $perLength {
                set where "$quantity at W $width um, L $length um, VSB $bulk V"
                Count $path $perBulk $vds "$where has" "VDS values"
                foreach drain $vds curve $perBulk {
                    set at "$where, VDS $drain V"
                    Count $path $curve $vgs "$at has" "VGS values"
                    if {![catch {lsort -real $curve} sorted]
                            && abs([lindex $sorted 0]) < 1e300 && abs([lindex $sorted end]) < 1e300
                            && ($quantity ne "id_w" || [lindex $sorted 0] > 0)} {
                        continue
                    }
                    foreach gate $vgs value $curve {
                        Number $path "$at, VGS $gate V" $value
                        if {$quantity eq "id_w" && $value <= 0} {
                            Refuse $path "has $at, VGS $gate V of $value, not positive"
                        }
                    }
                }
            }
        }
    }
}

proc mapgm::lut::Count {path list grid what name} {
    if {![string is list $list] || [llength $list] != [llength $grid]} {
        set count [expr {[string is list $list] ? [llength $list] : "no list of"}]
        Refuse $path "$what $count values for [llength $grid] $name"
    }
}

# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

proc mapgm::lut::Name {table} {
    return "[dict get $table device] at [dict get $table corner]"
}

proc mapgm::lut::Quantity {quantity} {
    variable quantities

    if {$quantity ni $quantities} {
        return -code error -errorcode [list MAPGM LUT QUANTITY $quantity] \
            "unknown quantity $quantity: the tables hold [join $quantities {, }]"
    }
}

# Grid neighbours of a value as index weight pairs. A value off the grid
# is refused, never clamped.
proc mapgm::lut::Bracket {table axis value} {
    variable axes

    lassign [dict get $axes $axis] name unit
    set grid [dict get $table $axis]
    set first [lindex $grid 0]
    set last  [lindex $grid end]
    if {![mapgm::ngspice::Finite $value]} {
        return -code error -errorcode [list MAPGM LUT VALUE $name $value] \
            "$name \"$value\" is not a number"
    }
    if {$value < $first || $value > $last} {
        return -code error -errorcode [list MAPGM LUT RANGE $name $value] \
            "[Name $table]: $name $value $unit is outside the table's $first to $last $unit"
    }

    # An integer argument between integer grid points would otherwise
    # divide as integers and read the lower point.
    set index [lsearch -bisect -real $grid $value]
    set value [expr {double($value)}]
    set low   [expr {double([lindex $grid $index])}]
    if {$value == $low} {
        return [list $index 1.0]
    }
    set high [expr {double([lindex $grid $index+1])}]
    if {$axis in {widths lengths}} {
        set weight [expr {(1.0 / $value - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]
    } else {
        set weight [expr {($value - $low) / ($high - $low)}]
    }
    return [list $index [expr {1.0 - $weight}] [expr {$index + 1}] $weight]
}

# Linear in 1/W, 1/L, VGS, VSB and VDS. Within one bin the kit's model
# parameters go as 1/W and 1/L, and both axes hold every bin edge. ID/W
# is blended as the logarithm of ID·L/W, since it grows exponentially
# with VGS below threshold and goes nearly as 1/L within a length bin.
# The width is that of one finger.
proc mapgm::lut::lookup {table quantity width length vgs vds {vsb 0}} {
    Quantity $quantity

    set curves [dict get $table $quantity]
    set widths  [Bracket $table widths $width]
    set lengths [Bracket $table lengths $length]
    set bulks   [Bracket $table vsb $vsb]
    set drains  [Bracket $table vds $vds]
    set gates   [Bracket $table vgs $vgs]
    set grid    [dict get $table lengths]
    set sum 0.0
    foreach {w widthWeight} $widths {
        foreach {l lengthWeight} $lengths {
            foreach {b bulkWeight} $bulks {
                foreach {d drainWeight} $drains {
                    foreach {g gateWeight} $gates {
                        set value [lindex $curves $w $l $b $d $g]
                        if {$quantity eq "id_w"} {
                            set value [expr {log($value * [lindex $grid $l])}]
                        }
                        set weight [expr {$widthWeight * $lengthWeight * $bulkWeight
                            * $drainWeight * $gateWeight}]
                        set sum [expr {$sum + $weight * $value}]
                    }
                }
            }
        }
    }
    if {$quantity eq "id_w"} {
        return [expr {exp($sum) / $length}]
    }
    return $sum
}

# ----------------------------------------------------------------------------
# VGS at a gm/ID
# ----------------------------------------------------------------------------

# gm/ID over VGS at one grid width and length and any VSB and VDS
proc mapgm::lut::Curve {table w l bulks drains} {
    set curves [dict get $table gm_id]
    set curve {}
    for {set g 0} {$g < [llength [dict get $table vgs]]} {incr g} {
        set value 0.0
        foreach {b bulkWeight} $bulks {
            foreach {d drainWeight} $drains {
                set weight [expr {$bulkWeight * $drainWeight}]
                set value [expr {$value + $weight * [lindex $curves $w $l $b $d $g]}]
            }
        }
        lappend curve $value
    }
    return $curve
}

# Falling part of a curve as peak index, peak, lowest value and the gm/ID
# ranges it reaches at one VGS only. Each step where the curve rises again
# cuts out the values it repeats. pfet_01v8 does so near threshold, by
# 0.4 to 0.7 % at 27 C and VSB 0, by up to 1.6 % at VSB 1.2 V and by up
# to 6 % at ss_cold.
proc mapgm::lut::Branch {curve} {
    variable flat

    set peak [tcl::mathfunc::max {*}$curve]
    set top [lsearch -exact -real $curve $peak]
    set falling [lrange $curve $top end]
    set lowest [tcl::mathfunc::min {*}$falling]

    set ranges [list [list [lindex $falling end] [expr {(1.0 - $flat) * $peak}]]]
    foreach previous [lrange $falling 0 end-1] value [lrange $falling 1 end] {
        if {$value >= $previous} {
            set ranges [Cut $ranges $previous $value]
        }
    }
    return [list $top $peak $lowest $ranges]
}

# ranges less the closed interval from low to high
proc mapgm::lut::Cut {ranges low high} {
    set kept {}
    foreach range $ranges {
        lassign $range from to
        if {$high < $from || $low > $to} {
            lappend kept $range
            continue
        }
        if {$from < $low} {
            lappend kept [list $from $low]
        }
        if {$high < $to} {
            lappend kept [list $high $to]
        }
    }
    return $kept
}

# ranges common to two lists of ranges
proc mapgm::lut::Common {ranges others} {
    set common {}
    foreach range $ranges {
        foreach other $others {
            set from [expr {max([lindex $range 0], [lindex $other 0])}]
            set to   [expr {min([lindex $range 1], [lindex $other 1])}]
            if {$from < $to} {
                lappend common [list $from $to]
            }
        }
    }
    return [lsort -real -index 0 $common]
}

# VGS where the falling curve passes gmid, which lies in one of its ranges
proc mapgm::lut::Solve {table curve top gmid} {
    set vgs [dict get $table vgs]
    for {set g $top} {$g < [llength $curve] - 1} {incr g} {
        set high [lindex $curve $g]
        set low  [lindex $curve $g+1]
        if {$high >= $gmid && $gmid >= $low && $high > $low} {
            set fraction [expr {($high - $gmid) / ($high - $low)}]
            set from [lindex $vgs $g]
            return [expr {$from + $fraction * ([lindex $vgs $g+1] - $from)}]
        }
    }
}

# VGS at which gm/ID equals gmid, solved on each neighbouring width and
# length and blended in 1/W and 1/L
proc mapgm::lut::vgs {table gmid width length vds {vsb 0}} {
    if {![mapgm::ngspice::Finite $gmid] || $gmid <= 0} {
        return -code error -errorcode [list MAPGM LUT VALUE gm/ID $gmid] \
            "gm/ID \"$gmid\" is not a positive number"
    }
    set bulks  [Bracket $table vsb $vsb]
    set drains [Bracket $table vds $vds]

    set solves {}
    set peak   Inf
    set lowest 0.0
    set ranges {{-Inf Inf}}
    set lengths [Bracket $table lengths $length]
    foreach {w widthWeight} [Bracket $table widths $width] {
        foreach {l lengthWeight} $lengths {
            set curve [Curve $table $w $l $bulks $drains]
            lassign [Branch $curve] top curvePeak curveLowest curveRanges
            lappend solves $curve $top [expr {$widthWeight * $lengthWeight}]
            set peak   [expr {min($peak, $curvePeak)}]
            set lowest [expr {max($lowest, $curveLowest)}]
            set ranges [Common $ranges $curveRanges]
        }
    }
    set at [format "gm/ID %g 1/V at W %g um, L %g um, VDS %g V, VSB %g V" \
        $gmid $width $length $vds $vsb]
    Check $table $at $gmid $peak $lowest $ranges

    set sum 0.0
    foreach {curve top weight} $solves {
        set sum [expr {$sum + $weight * [Solve $table $curve $top $gmid]}]
    }
    return $sum
}

# a gm/ID that lies in none of the unique ranges, refused with the reason
proc mapgm::lut::Check {table at gmid peak lowest ranges} {
    variable flat

    foreach range $ranges {
        if {$gmid >= [lindex $range 0] && $gmid <= [lindex $range 1]} {
            return
        }
    }
    set unique [join [lmap range $ranges {format "%.4g to %.4g" {*}$range}] " and "]
    set unique "the table gives a unique VGS for gm/ID [expr {$unique eq "" ? "nowhere" : $unique}] 1/V"
    set peakText [format "%.4g 1/V" $peak]
    if {$gmid > $peak} {
        Outside $table RANGE "$at is above the curve's peak of $peakText: $unique"
    }
    if {$gmid > (1.0 - $flat) * $peak} {
        Outside $table FLAT "$at lies on the flat top of the curve, within\
            [format %g [expr {100 * $flat}]] % of its peak of $peakText,\
            where VGS is not unique: $unique"
    }
    if {$gmid < $lowest} {
        Outside $table RANGE "$at is below the curve's [format %.4g $lowest] 1/V at\
            the highest VGS, outside the table: $unique"
    }
    Outside $table UNIQUE "$at is reached at more than one VGS where the curve\
        rises again: $unique"
}

proc mapgm::lut::Outside {table kind message} {
    return -code error -errorcode [list MAPGM LUT $kind [Name $table]] "[Name $table]: $message"
}

# a quantity at a gm/ID
proc mapgm::lut::at_gmid {table quantity gmid width length vds {vsb 0}} {
    Quantity $quantity
    return [lookup $table $quantity $width $length [vgs $table $gmid $width $length $vds $vsb] $vds $vsb]
}
