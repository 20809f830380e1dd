* ============================================================================
* sizes_good.spice  well-formed sizing file
* ============================================================================

* pump source
.param pump_w=0.42 pump_l=4

* readout
.param READ_W = 2.5  read_l=0.5
.param read_m=2
