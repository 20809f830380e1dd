* ============================================================================
* store_planted_cells.spice  a 1 pF store and a bias stand-in
* ============================================================================

.subckt lvq_cell X VBN VBP VDN SN SPB POLB SEL RD VBF VBT ZP ZN VDD VSS
Cstore Y VSS 1p
Rleak  Y VSS 1e12
.ends lvq_cell

* every node of the learn circuit on a resistor, so each has a DC path
.subckt lvq_learn X YDA LSB LEARN ARM STROBE RD POLB CMP IREFN IREFP VBN VBP VDN VBF VBT VDD VSS
Rirefn IREFN VSS 1meg
Rirefp IREFP VDD 1meg
Rvbn   VBN   VSS 1meg
Rvbp   VBP   VSS 1meg
Rvdn   VDN   VSS 1meg
Rvbf   VBF   VSS 1meg
Rvbt   VBT   VSS 1meg
Rrd    RD    VSS 1meg
Rpolb  POLB  VSS 1meg
Rcmp   CMP   VSS 1meg
.ends lvq_learn
