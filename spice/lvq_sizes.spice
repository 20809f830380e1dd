* ============================================================================
* lvq_sizes.spice  device sizes of the template column
* ============================================================================
* A first cut, calculated from the device studies, as the note
* "First-cut sizing of the template cell and pump bias" records it.
* `mapgm size` will replace this file with the sizes it solves from the
* characterisation tables.

* store
.param cap_w      = 20
.param cap_l      = 20

* pump sources and masters
.param pump_n_w   = 0.6
.param pump_n_l   = 16
.param pump_n_ext = 0.75
.param pump_p_w   = 2
.param pump_p_l   = 16
.param pump_p_ext = 0.29
.param master_l   = 8
.param master_n_m = 132
.param master_p_m = 121

* pump switches
.param dsw_w      = 0.42
.param dsw_l      = 0.5
.param usw_w      = 0.42
.param usw_l      = 1
.param gap        = 0.25
.param end        = 0.29

* down rail divider
* The schematic writes out the top segments one by one, so LVS holds the
* count drawn from div_top_n to the netlist's six.
.param div_l      = 45
.param div_top_n  = 6

* distance followers, sinks and outputs
.param fol_w      = 1
.param fol_l      = 2
.param sink_w     = 0.5
.param sink_l     = 2
.param sink_max_m = 4
.param sink_min_m = 1
.param out_w      = 1
.param out_l      = 2

* readout
.param rd_w       = 5
.param rd_m       = 4
.param rd_l       = 1
.param sel_w      = 2
.param sel_l      = 0.15
