# ============================================================================
# generate.tcl  writes the fault patches from the present sources
# ============================================================================
# Run from the repository root: tclsh tests/faults/generate.tcl
# The patches follow the solved sizes and the layout script, so they are
# written again whenever either changes.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Unified diff of one file from its text before and after, as patch -p1
# takes it, with the file's path in place of the temporary names.
proc unified {path before after} {
    set folder [file join [pwd] build faults]
    file mkdir $folder
    foreach {name text} [list before $before after $after] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    # diff exits 1 when the files differ, which exec reports as an error
    catch {exec diff -u [file join $folder before] [file join $folder after]} diff
    regsub {\nchild process exited abnormally$} $diff {} diff
    set lines [lrange [split $diff \n] 2 end]
    if {![string match "@@*" [lindex $lines 0]]} {
        error "$path: no change to write as a patch"
    }
    return [join [list "--- a/$path" "+++ b/$path" {*}$lines] \n]
}

proc writePatch {name header diff} {
    set channel [open [file join $::root tests faults $name] w]
    puts $channel [join $header \n]
    puts $channel "Written by tests/faults/generate.tcl."
    puts $channel ""
    puts $channel $diff
    close $channel
}

# up source doubled in the sizing output
set path spice/lvq_sizes.spice
set before [readFile [file join $root $path]]
if {![regexp -line {^\.param pump_p_w\s+= ([0-9.]+)$} $before line width]} {
    error "$path has no pump_p_w"
}
set doubled [string map [list $line [regsub {[0-9.]+$} $line [expr {2 * $width}]]] $before]
writePatch up_source_w_doubled.patch {
    "Deliberate test bug for the faults check: the up source of the cell is"
    "drawn at twice the width that the solver wrote, while its master keeps"
    "its units, so the up step doubles. The asymmetry row must fail."
} [unified $path $before $doubled]

# store's top plate left off y
set path layout/lvq_cell.tcl
set before [readFile [file join $root $path]]
set matches [regexp -all -inline -line {^via via3 .*$} $before]
if {[llength $matches] != 1} {
    error "$path has [llength $matches] via3 lines, expected the store's one"
}
set opened [string map [list "[lindex $matches 0]\n" ""] $before]
writePatch mim_top_contact_open.patch {
    "Deliberate test bug for the faults check: the via3 that joins the store's"
    "top plate to the y island is left out of the cell's layout script. Y is"
    "labelled on the island, so y keeps only its wiring and gate capacitance"
    "and a strobe moves it many times a step. The up step row must fail."
} [unified $path $before $opened]

# comparator pair's length cut to the model's minimum
set path spice/lvq_sizes.spice
set before [readFile [file join $root $path]]
if {![regexp -line {^\.param cmp_pair_l\s+= ([0-9.]+)$} $before line length]} {
    error "$path has no cmp_pair_l"
}
set cut [string map [list $line [regsub {[0-9.]+$} $line 0.35]] $before]
writePatch comparator_pair_l_cut.patch {
    "Deliberate test bug for the faults check: the comparator pair's length in"
    "the sizing output is cut to 0.35 um, the least the model takes, so the"
    "pair's gate area falls to under a quarter and its mismatch grows by more"
    "than twice. The offset row must fail."
} [unified $path $before $cut]

# look-up returning ID/gm for gm/ID
set path lib/mapgm/lut.tcl
set before [readFile [file join $root $path]]
set tail "        return \[expr {exp(\$sum) / \$length}\]\n    \}\n    return \$sum\n\}"
set first [string first $tail $before]
if {$first < 0 || $first != [string last $tail $before]} {
    error "$path has no single end of the look-up to swap"
}
set swapped [string map [list $tail [string cat \
    "        return \[expr {exp(\$sum) / \$length}\]\n    \}\n" \
    "    if {\$quantity eq \"gm_id\"} {\n        return \[expr {1.0 / \$sum}\]\n    \}\n" \
    "    return \$sum\n\}"]] $before]
writePatch gmid_swapped.patch {
    "Deliberate test bug for the faults check: the look-up returns ID/gm"
    "where gm/ID is asked for. The asymmetry prediction goes through gm/ID,"
    "so the prediction check must fail on that row's disagreement with its run."
} [unified $path $before $swapped]

# park switches cut off the inner nodes
set path layout/lvq_cell.tcl
set before [readFile [file join $root $path]]
set lines [list "via mcon \$uaX \$parkY vert" "via via1 \$daX \$parkY"]
set cut $before
foreach line $lines {
    set count [regexp -all -line "^[string map {$ \\$} $line]\$" $before]
    if {$count != 1} {
        error "$path has $count lines \"$line\", expected one"
    }
    set cut [string map [list "$line\n" ""] $cut]
}
writePatch pump_park_open.patch {
    "Deliberate test bug for the faults check: the contacts that join the"
    "park switches to UA and DA are left out of the cell's layout script, so"
    "both inner nodes float between strobes as they did before the park"
    "switches, and the charge left on them reaches y after each strobe. The"
    "row of repeated updates must fail."
} [unified $path $before $cut]
