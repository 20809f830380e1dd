* ============================================================================
* lvq_cell.spice  template cell: store, pump, distance and readout
* ============================================================================

.include lvq_sizes.spice

.subckt lvq_cell X VBN VBP VDN SN SPB POLB SEL RD VBF VBT ZP ZN VDD VSS

* store
XC1   Y    VSS       sky130_fd_pr__cap_mim_m3_1 W={cap_w} L={cap_l}

* pump, down stack to the down rail
* The strobe switch sits next to the source and the polarity switch next to
* the rail, so that a change of POLB between strobes cannot reach y. Each
* stack is one diffusion. The node next to the source carries the contact
* of its park switch; the node between the switches has none.
XMDS  Y    VBN  DA   VSS sky130_fd_pr__nfet_01v8 W={pump_n_w} L={pump_n_l}
+     ad={pump_n_w*pump_n_ext} pd={2*(pump_n_w+pump_n_ext)}
+     as={pump_n_w*end} ps={2*(pump_n_w+end)}
XMDN  DA   SN   DB   VSS sky130_fd_pr__nfet_01v8 W={dsw_w} L={dsw_l}
+     ad={dsw_w*gap} pd={2*(dsw_w+gap)} as={dsw_w*gap} ps={2*(dsw_w+gap)}
XMDP  DB   POLB VDN  VSS sky130_fd_pr__nfet_01v8 W={dsw_w} L={dsw_l}
+     ad={dsw_w*gap} pd={2*(dsw_w+gap)} as={dsw_w*end} ps={2*(dsw_w+end)}

* pump, up stack to VDD
XMUS  Y    VBP  UA   VDD sky130_fd_pr__pfet_01v8 W={pump_p_w} L={pump_p_l}
+     ad={pump_p_w*pump_p_ext} pd={2*(pump_p_w+pump_p_ext)}
+     as={pump_p_w*end} ps={2*(pump_p_w+end)}
XMUN  UA   SPB  UB   VDD sky130_fd_pr__pfet_01v8 W={usw_w} L={usw_l}
+     ad={usw_w*gap} pd={2*(usw_w+gap)} as={usw_w*gap} ps={2*(usw_w+gap)}
XMUP  UB   POLB VDD  VDD sky130_fd_pr__pfet_01v8 W={usw_w} L={usw_l}
+     ad={usw_w*gap} pd={2*(usw_w+gap)} as={usw_w*end} ps={2*(usw_w+end)}

* park of the inner nodes between strobes
* While SPB is high the inner node next to each source is held where that
* source is off, so no charge left on it after a strobe reaches y and a
* blocked path starts every strobe from the same level.
XMUK  UA   SPB  VSS  VSS sky130_fd_pr__nfet_01v8 W={park_w} L={park_l}
XMDK  VDD  SPB  DA   VSS sky130_fd_pr__nfet_01v8 W={park_w} L={park_l}

* distance, max of x and y
* Devices of several fingers carry mult too, so that each finger draws its
* own mismatch as in the extracted netlist.
XMX1  VDD  X    SMAX VSS sky130_fd_pr__nfet_01v8 W={fol_w} L={fol_l}
XMX2  VDD  Y    SMAX VSS sky130_fd_pr__nfet_01v8 W={fol_w} L={fol_l}
XMSX  SMAX VBF  VSS  VSS sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l} m={sink_max_m} mult={sink_max_m}

* distance, min of x and y
XMN1  VDD  X    SM1  VSS sky130_fd_pr__nfet_01v8 W={fol_w} L={fol_l}
XMN2  SM1  Y    SMIN VSS sky130_fd_pr__nfet_01v8 W={fol_w} L={fol_l}
XMSN  SMIN VBF  VSS  VSS sky130_fd_pr__nfet_01v8 W={sink_w} L={sink_l} m={sink_min_m} mult={sink_min_m}

* distance onto the row wires
* A differential pair takes SMAX - SMIN and rejects the common level, so z
* at one distance does not follow the stored level. The gate on SMIN drives
* ZP, so z = I(ZP) - I(ZN) grows with |x - y|. The pair's n-well is VDD.
XMZT  DT   VBT  VDD  VDD sky130_fd_pr__pfet_01v8 W={dtail_w} L={dtail_l}
XMZP  ZP   SMIN DT   VDD sky130_fd_pr__pfet_01v8_lvt W={dpair_w} L={dpair_l}
XMZN  ZN   SMAX DT   VDD sky130_fd_pr__pfet_01v8_lvt W={dpair_w} L={dpair_l}

* readout follower and select
XMRD  VDD  Y    RS   VSS sky130_fd_pr__nfet_01v8 W={rd_w} L={rd_l} m={rd_m} mult={rd_m}
XMSEL RS   SEL  RD   VSS sky130_fd_pr__nfet_01v8 W={sel_w} L={sel_l}

.ends lvq_cell
