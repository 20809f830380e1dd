* ============================================================================
* netcheck_nosubckt.spice  devices without a subcircuit
* ============================================================================

xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
