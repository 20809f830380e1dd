# ============================================================================
# pkgIndex.tcl  package index of mapgm
# ============================================================================

package ifneeded mapgm 0.1 [list source [file join $dir mapgm.tcl]]
