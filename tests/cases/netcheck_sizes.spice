* ============================================================================
* netcheck_sizes.spice  sizes of the netcheck case cell
* ============================================================================

.param case_nw=1 case_nl=0.5
.param case_pw=2 case_pl=0.5
