* ============================================================================
* netcheck_cell.spice  inverter split over a continuation line
* ============================================================================

.subckt case_other p q
r1 p q 1k
.ends case_other

.SUBCKT case_inv IN OUT
+ VDD VSS params: unused=1
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={case_nw} l={case_nl}
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={case_pw} l={case_pl}
.ends case_inv
