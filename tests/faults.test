# ============================================================================
# faults.test  the planted faults apply to the present sources
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Every fault listed in the sign-off configuration has its patch, says in
# its first line that it is a deliberate test bug, and applies cleanly, so
# that a change of the sizes or the layout cannot leave a fault that
# plants nothing.
set channel [open [file join $root signoff lvq_column.toml] r]
set configuration [read $channel]
close $channel
set patches [regexp -all -inline -line {^patch\s*=\s*"([^"]+)"} $configuration]

test faults-1.1 {the configuration lists the seven faults} -body {
    lmap {line path} $patches {file tail $path}
} -result {up_source_w_doubled.patch gmid_swapped.patch mim_top_contact_open.patch comparator_pair_l_cut.patch capture_flag_bypassed.patch comparator_reset_removed.patch pump_park_open.patch}

foreach {line path} $patches {
    test faults-2.[file rootname [file tail $path]] "$path is a deliberate test bug that applies" -body {
        set channel [open [file join $root $path] r]
        set first [gets $channel]
        close $channel
        list [string match "Deliberate test bug*" $first] \
            [catch {exec patch -p1 --dry-run --silent -d $root < [file join $root $path]}]
    } -result {1 0}
}

cleanupTests
