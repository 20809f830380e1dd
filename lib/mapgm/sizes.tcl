# ============================================================================
# sizes.tcl  reader of the SPICE sizing file
# ============================================================================

namespace eval mapgm::sizes {
    variable scales {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12}
}

# number with SPICE scale factor
#
# Only a bare scale factor is accepted after the number. SPICE ignores any
# letters that follow it, so "1F" would silently mean one femto; such a
# value is refused here instead of being read as a unit.
proc mapgm::sizes::number {text} {
    variable scales

    set pattern {^([+-]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?(meg|[fpnumkgt])?$}
    if {![regexp -nocase $pattern $text -> sign mantissa exponent suffix]} {
        return -code error -errorcode [list MAPGM SIZES NUMBER $text] \
            "$text is not a number"
    }

    if {$exponent eq "" && $suffix eq "" && [string is digit $mantissa]} {
        return [scan $sign$mantissa %d]
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        incr exponent [dict get $scales [string tolower $suffix]]
    }
    return [expr {double("$sign${mantissa}e$exponent")}]
}

# .param statements
#
# Returns one entry per statement: its first line number and a list of
# {line token} pairs, with "=" split out as a token of its own.
proc mapgm::sizes::Statements {path} {
    set lines [mapgm::lines $path "sizing file" {MAPGM SIZES FILE}]

    set statements {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }

        if {[string index $text 0] eq "+"} {
            if {![llength $statements]} {
                return -code error -errorcode [list MAPGM SIZES LINE $path $lineNumber] \
                    "$path:$lineNumber: continuation line without a .param line: $text"
            }
            set body [string range $text 1 end]
            set tokens [lindex $statements end 1]
        } elseif {[regexp -nocase {^\.param(\s+(.*))?$} $text -> -> body]} {
            lappend statements [list $lineNumber {}]
            set tokens {}
        } else {
            return -code error -errorcode [list MAPGM SIZES LINE $path $lineNumber] \
                "$path:$lineNumber: not a comment, blank or .param line: $text"
        }

        foreach token [regexp -all -inline {[^[:space:]=]+|=} $body] {
            lappend tokens [list $lineNumber $token]
        }
        lset statements end 1 $tokens
    }
    return $statements
}

# read sizing file
proc mapgm::sizes::read {path} {
    set sizes {}
    set lineOf {}

    foreach statement [Statements $path] {
        lassign $statement firstLine tokens
        if {![llength $tokens]} {
            return -code error -errorcode [list MAPGM SIZES LINE $path $firstLine] \
                "$path:$firstLine: .param without an assignment"
        }

        while {[llength $tokens]} {
            lassign [lindex $tokens 0] line name
            lassign [lindex $tokens 1] -    equals
            lassign [lindex $tokens 2] valueLine value
            set tokens [lrange $tokens 3 end]

            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || $equals ne "=" || $value in {"" "="}} {
                return -code error -errorcode [list MAPGM SIZES LINE $path $line] \
                    "$path:$line: expected name=value at \"$name\""
            }
            if {[catch {number $value} number]} {
                return -code error -errorcode [list MAPGM SIZES VALUE $path $valueLine] \
                    "$path:$valueLine: value of $name is not a number: $value"
            }

            # SPICE names are case-insensitive, so a second spelling is a duplicate
            set key [string tolower $name]
            if {[dict exists $lineOf $key]} {
                return -code error -errorcode [list MAPGM SIZES DUPLICATE $path $line] \
                    "$path:$line: $name already set on line [dict get $lineOf $key]"
            }
            dict set lineOf $key $line
            dict set sizes $name $number
        }
    }
    return $sizes
}

# one size by name
proc mapgm::sizes::get {sizes name} {
    if {![dict exists $sizes $name]} {
        return -code error -errorcode [list MAPGM SIZES NAME $name] \
            "no size named $name"
    }
    return [dict get $sizes $name]
}
