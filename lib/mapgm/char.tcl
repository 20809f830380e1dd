# ============================================================================
# char.tcl  device tables from ngspice sweeps
# ============================================================================

namespace eval mapgm::char {
    namespace export corners deck parse table build

    variable repository [file dirname [file dirname $mapgm::home]]
    variable spec       [file join $repository signoff lvq_column.limits.toml]
    variable runFolder  [file join $repository build char run]

    # grid, in um and V
    # The kit's models are binned in width at 0.55, 1, 3, 5 and 7 um, and
    # ID/W is smooth in 1/W within a bin. The widths hold each bin edge, a
    # point inside the bins where ID/W bends most, and the wide end. At ff
    # ngspice stops on a negative pclm at pfet_01v8_lvt from 0.543 to
    # 0.55 um with L of 1 um or more, at pfet_01v8 from 0.51 to 0.55 um and
    # above 6.97 um up to 7 um with L of 8 um or more, so those two edges
    # are taken 10 nm into the next bin. At the ss and ff processes the
    # models step by up to 16 % across the edge at 0.55 um, so 0.5 um holds
    # the end of the bin below it.
    # The lengths hold every length bin edge of the three devices from 0.35
    # to 8 um (0.35 and 1.5 um of pfet_01v8_lvt only), and points inside
    # the bins where ID.L/W bends most in 1/L, most of them below 1 um. At
    # the ss and ff processes the models step by up to 4 % across the edge
    # at 0.5 um, so 0.505 um holds the start of the bin above it. ngspice
    # takes the edge itself from the bin below.
    variable widths  {0.42 0.5 0.56 0.7 1 2 3 4 5 7.01 200}
    variable lengths {0.35 0.42 0.5 0.505 0.55 0.6 0.7 0.85 1 1.5 2 3 4 6 8 16}
    variable vsb     {0 0.3 0.6 0.9 1.2}
    # VGS in 20 mV steps, which keeps make char within its budget on two
    # cores with the lengths above. Read halfway between two steps from
    # its neighbours, ID/W is off by 0.5 % and gm/ID by 0.25 % at most.
    variable vgsStep 0.02
    variable vgsStop 1.8
    variable vds     {0.1 0.45 0.9 1.8}

    # kit conditions of the five processes
    variable temp 27
    variable vdd  1.8

    variable polarity   {nfet_01v8 1 pfet_01v8 -1 pfet_01v8_lvt -1}
    variable quantities {id gm gds}
    variable units      {widths um lengths um vsb V vgs V vds V id_w A/um gm_id 1/V gds_id 1/V}
}

# ----------------------------------------------------------------------------
# Corners and grid
# ----------------------------------------------------------------------------

# table corners, name -> {process temp vdd}
proc mapgm::char::corners {spec} {
    variable temp
    variable vdd

    set found {}
    foreach process [mapgm::kit::corners] {
        dict set found $process [dict create process $process temp $temp vdd $vdd]
    }
    dict for {name corner} [mapgm::ngspice::corners $spec] {
        if {[dict get $corner temp] == $temp && [dict get $corner vdd] == $vdd} {
            continue
        }
        if {[dict exists $found $name]} {
            return -code error -errorcode [list MAPGM CHAR CORNER $name] \
                "$spec: sign-off corner $name is at [dict get $corner temp] C and\
                 [dict get $corner vdd] V but shares its name with a kit process"
        }
        dict set found $name $corner
    }
    return $found
}

# VGS grid from 0 V
proc mapgm::char::grid {} {
    variable vgsStep
    variable vgsStop

    set count [expr {round($vgsStop / $vgsStep)}]
    set grid {}
    for {set step 0} {$step <= $count} {incr step} {
        lappend grid [format %.10g [expr {$step * $vgsStep}]]
    }
    return $grid
}

proc mapgm::char::Polarity {device} {
    variable polarity

    mapgm::kit::model $device
    return [dict get $polarity $device]
}

# widths or lengths given for a table
proc mapgm::char::Sizes {kind values} {
    set code [list MAPGM CHAR [string toupper $kind] $values]
    if {![string is list $values] || ![llength $values]} {
        return -code error -errorcode $code "a table needs at least one [string trimright $kind s]"
    }
    set previous 0
    foreach value $values {
        if {![mapgm::ngspice::Finite $value] || $value <= $previous} {
            return -code error -errorcode $code \
                "$kind \"$values\" are not positive numbers in increasing order"
        }
        set previous $value
    }
}

# source-bulk magnitudes given for a table
proc mapgm::char::Bulks {vsb} {
    if {![string is list $vsb] || ![llength $vsb]} {
        return -code error -errorcode [list MAPGM CHAR VSB $vsb] \
            "a table needs at least one VSB value"
    }
    set previous -Inf
    foreach value $vsb {
        if {![mapgm::ngspice::Finite $value] || $value < 0 || $value <= $previous} {
            return -code error -errorcode [list MAPGM CHAR VSB $vsb] \
                "VSB values \"$vsb\" are not magnitudes from 0 V in increasing order"
        }
        set previous $value
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# saved model outputs, instances by width, then length
proc mapgm::char::Vectors {device widths lengths} {
    variable quantities

    set model [mapgm::kit::model $device]
    set vectors {}
    set count [expr {[llength $widths] * [llength $lengths]}]
    for {set index 1} {$index <= $count} {incr index} {
        foreach quantity $quantities {
            lappend vectors "@m.x$index.m$model\[$quantity\]"
        }
    }
    return $vectors
}

# Deck of one device and corner. The bulk is driven below the source of
# an nfet and above that of a pfet, so every VSB reverse-biases it.
proc mapgm::char::deck {device conditions widths lengths vsb data} {
    variable vgsStep
    variable vgsStop
    variable vds

    set sign [Polarity $device]
    Sizes widths $widths
    Sizes lengths $lengths
    Bulks $vsb
    set model [mapgm::kit::model $device]
    set vectors [Vectors $device $widths $lengths]
    set drains [lmap value $vds {expr {$sign * $value}}]
    set bulks  [lmap value $vsb {format %.10g [expr {-$sign * $value + 0.0}]}]

    set lines [list "mapgm char $device at [dict get $conditions process],\
        [dict get $conditions temp] C, supply [dict get $conditions vdd] V"]
    lappend lines {*}[mapgm::ngspice::header [dict get $conditions process] \
        [dict get $conditions temp]]
    lappend lines "" "* gate, drain and bulk, source at 0 V" \
        "Vg g 0 0" \
        "Vd d 0 [lindex $drains 0]" \
        "Vb b 0 [lindex $bulks 0]" \
        "" "* one instance per width and length"
    set index 0
    foreach width $widths {
        foreach length $lengths {
            lappend lines "X[incr index] d g 0 b $model W=$width L=$length"
        }
    }
    lappend lines ".save [join $vectors]" \
        "" ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set appendwrite" \
        "foreach vsb $bulks" \
        "  alter vb dc = \$vsb" \
        "  foreach vds $drains" \
        "    alter vd dc = \$vds" \
        "    dc vg 0 [expr {$sign * $vgsStop}] [expr {$sign * $vgsStep}]" \
        "    wrdata $data [join $vectors]" \
        "  end" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

# Data file to table curves. The file holds one sweep per VSB and VDS,
# VDS running fastest. Lines from # are notes of a test case.
proc mapgm::char::parse {path device widths lengths vgs vds vsb} {
    set lines [mapgm::lines $path "ngspice data" {MAPGM CHAR DATA}]
    set sign [Polarity $device]
    set names [Vectors $device $widths $lengths]
    set columns [expr {[llength $names] + 1}]

    # blocks of rows
    set blocks {}
    set number 0
    foreach line $lines {
        incr number
        # A row in the number format of ngspice is finite by its form, so
        # only other rows are checked word by word. This halves the parse.
        if {[regexp {^(?:\s+-?\d\.\d+e[-+]\d\d)+\s*$} $line]} {
            set words $line
        } else {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
                continue
            }
            if {[lindex $words 0] eq "v-sweep"} {
                if {[string tolower [join [lrange $words 1 end]]] ne [string tolower [join $names]]} {
                    Fail $path $number "columns are not [join $names]"
                }
                lappend blocks {}
                continue
            }
            foreach word $words {
                if {![mapgm::ngspice::Finite $word]} {
                    Fail $path $number "\"$word\" is not a number"
                }
            }
        }
        if {![llength $blocks]} {
            Fail $path $number "data before the column names"
        }
        if {[llength $words] != $columns} {
            Fail $path $number "[llength $words] columns, expected $columns"
        }
        lset blocks end end+1 [list $number $words]
    }
    set expected [expr {[llength $vsb] * [llength $vds]}]
    if {[llength $blocks] != $expected} {
        Fail $path $number "[llength $blocks] sweeps for [llength $vsb] VSB by\
            [llength $vds] VDS values, $expected expected"
    }
    foreach block $blocks {
        if {[llength $block] != [llength $vgs]} {
            Fail $path [lindex $block 0 0] \
                "sweep has [llength $block] points for [llength $vgs] VGS values"
        }
    }

    # width, then length, then VSB, then VDS
    set instances {}
    foreach width $widths {
        foreach length $lengths {
            lappend instances $width
        }
    }
    set sweeps [lmap block $blocks {Sweep $path $block $instances $sign $vgs}]
    set table {}
    foreach quantity {id_w gm_id gds_id} position {0 1 2} {
        set perQuantity {}
        set index 0
        foreach width $widths {
            set perWidth {}
            foreach length $lengths {
                set perLength {}
                set block 0
                foreach bulk $vsb {
                    set perBulk {}
                    foreach drain $vds {
                        lappend perBulk [lindex $sweeps $block $index $position]
                        incr block
                    }
                    lappend perLength $perBulk
                }
                lappend perWidth $perLength
                incr index
            }
            lappend perQuantity $perWidth
        }
        dict set table $quantity $perQuantity
    }
    return $table
}

# One sweep of every instance, as {id_w gm_id gds_id} curves per instance,
# each instance given by its width. Each row is read once across all the
# instances, which takes a quarter less time than a pass per instance.
proc mapgm::char::Sweep {path block instances sign vgs} {
    foreach row $block gate $vgs {
        lassign $row number words
        if {abs([lindex $words 0] - $sign * $gate) > 1e-6} {
            Fail $path $number "sweep point [lindex $words 0] V, expected [expr {$sign * $gate}] V"
        }
    }

    # the first row sets each instance's sign of current
    set signs [lmap {id gm gds} [lrange [lindex $block 0 1] 1 end] {expr {$id}}]
    set idW   [lrepeat [llength $instances] {}]
    set gmId  $idW
    set gdsId $idW
    foreach row $block {
        set index 0
        foreach {id gm gds} [lrange [lindex $row 1] 1 end] width $instances first $signs {
            if {$id == 0 || ($id > 0) != ($first > 0)} {
                Fail $path [lindex $row 0] "drain current $id changes sign or vanishes"
            }
            lset idW   $index end+1 [expr {abs($id) / $width}]
            lset gmId  $index end+1 [expr {abs($gm / $id)}]
            lset gdsId $index end+1 [expr {abs($gds / $id)}]
            incr index
        }
    }

    set pattern [string trim [string repeat "%.7g " [llength $vgs]]]
    lmap id $idW gm $gmId gds $gdsId {
        list [format $pattern {*}$id] [format $pattern {*}$gm] [format $pattern {*}$gds]
    }
}

proc mapgm::char::Fail {path number reason} {
    return -code error -errorcode [list MAPGM CHAR DATA $path $number] \
        "ngspice data $path line $number: $reason"
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# table file: comment lines, then the dict
proc mapgm::char::Write {path table command} {
    set keys {kit library device model polarity corner section temp vdd options
              widths lengths vsb vds vgs units}
    set lines [list \
        "# [dict get $table device] at [dict get $table corner], written by mapgm char.\
            Generated file, do not edit." \
        "# Regenerate with:" \
        "#   $command" \
        "# id_w, gm_id and gds_id hold one list per width, of one list per length," \
        "# of one list per VSB, of one list per VDS, each over VGS. A width is" \
        "# that of one finger. Every voltage and value is a magnitude, so pfet" \
        "# tables read as nfet. The source is at 0 V and the bulk at VSB below" \
        "# it (nfet) or above it (pfet)."]
    foreach key $keys {
        lappend lines [format "%-9s %s" $key [list [dict get $table $key]]]
    }
    foreach quantity {id_w gm_id gds_id} {
        lappend lines "$quantity \{" {*}[Nest [dict get $table $quantity] 4 1] "\}"
    }

    # the sum of the text as the look-up reads it, with the final newline
    set sum [zlib crc32 [mapgm::lut::Body [concat $lines {{}}]]]
    set lines [linsert $lines 8 "# crc32 $sum"]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# lines of a nested list, one curve a line, indented by depth
proc mapgm::char::Nest {values levels depth} {
    set indent [string repeat "    " $depth]
    if {$levels == 1} {
        return [lmap curve $values {string cat $indent "\{" $curve "\}"}]
    }
    set lines {}
    foreach value $values {
        lappend lines "$indent\{" {*}[Nest $value [expr {$levels - 1}] [expr {$depth + 1}]] "$indent\}"
    }
    return $lines
}

# Batch of table runs. Each table is parsed and written as its run ends,
# beside the runs still going, so that the parse adds little time.
proc mapgm::char::Run {entries runs command} {
    set jobs {}
    set tables {}
    foreach entry $entries {
        lassign $entry device corner conditions widths lengths vsb path
        set name [file rootname [file tail $path]]
        set folder [file normalize [file join $runs $name]]
        set data [file join $folder data.txt]
        # the deck appends its sweeps, so data of an earlier run must go
        file delete $data
        lappend jobs [list $name [deck $device $conditions $widths $lengths $vsb $data] $folder]
        dict set tables $name [list $entry $data]
    }
    set then [list [namespace current]::Table $tables [grid] $command]
    if {[catch {mapgm::ngspice::batch $jobs "" $then} message]} {
        return -code error -errorcode {MAPGM CHAR RUN} "device tables not built: $message"
    }
    return [lmap entry $entries {lindex $entry end}]
}

# table of one finished run, parsed from its data and written
proc mapgm::char::Table {tables vgs command name output} {
    variable vds
    variable units

    lassign [dict get $tables $name] entry data
    lassign $entry device corner conditions widths lengths vsb path
    set table [dict create \
        kit      [mapgm::kit::name] \
        library  [mapgm::kit::relative] \
        device   $device \
        model    [mapgm::kit::model $device] \
        polarity [expr {[Polarity $device] > 0 ? "n" : "p"}] \
        corner   $corner \
        section  [dict get $conditions process] \
        temp     [dict get $conditions temp] \
        vdd      [dict get $conditions vdd] \
        options  $mapgm::ngspice::options \
        widths   $widths \
        lengths  $lengths \
        vsb      $vsb \
        vds      $vds \
        vgs      $vgs \
        units    $units]
    set table [dict merge $table [parse $data $device $widths $lengths $vgs $vds $vsb]]
    Write $path $table $command
}

# One table at a corner of the locked limits file. Its run folder takes
# the name of the table file.
proc mapgm::char::table {device corner widths lengths vsb path {command ""}} {
    variable spec
    variable runFolder

    mapgm::kit::model $device
    Sizes widths $widths
    Sizes lengths $lengths
    Bulks $vsb
    set corners [corners $spec]
    if {![dict exists $corners $corner]} {
        return -code error -errorcode [list MAPGM CHAR CORNER $corner] \
            "unknown corner $corner: the tables are at [join [dict keys $corners] {, }]"
    }
    if {$command eq ""} {
        set command [list mapgm::char::table $device $corner $widths $lengths $vsb $path]
    }
    set entry [list $device $corner [dict get $corners $corner] $widths $lengths $vsb \
        [file normalize $path]]
    return [lindex [Run [list $entry] $runFolder $command] 0]
}

# every device at every corner
proc mapgm::char::build {folder {kit sky130A} {limits ""}} {
    variable spec
    variable widths
    variable lengths
    variable vsb

    mapgm::kit::root $kit
    if {$limits eq ""} {
        set limits $spec
    }
    set entries {}
    foreach device [mapgm::kit::devices] {
        dict for {corner conditions} [corners $limits] {
            lappend entries [list $device $corner $conditions $widths $lengths $vsb \
                [file normalize [file join $folder $device-$corner.tcl]]]
        }
    }
    return [Run $entries [file join $folder run] "bin/mapgm char"]
}
