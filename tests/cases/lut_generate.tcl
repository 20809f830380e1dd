# ============================================================================
# lut_generate.tcl  writes the small device tables of the tests
# ============================================================================

# Run from the repository as: tclsh tests/cases/lut_generate.tcl
set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $cases]] lib]
package require mapgm 0.1

# the small tables keep the 10 mV steps that their tests read
set mapgm::char::vgsStep 0.01

#   device    corner widths  lengths  vsb      table
foreach {device corner widths lengths vsb name} {
    nfet_01v8 tt     {1 7}   {0.5 1}  {0 0.3}  lut_nfet_tt.tcl
    pfet_01v8 tt     {1}     {8}      {0 0.3}  lut_pfet_tt.tcl
} {
    set call [list mapgm::char::table $device $corner $widths $lengths $vsb tests/cases/$name]
    mapgm::char::table $device $corner $widths $lengths $vsb [file join $cases $name] \
        "tclsh tests/cases/lut_generate.tcl ($call)"
}
