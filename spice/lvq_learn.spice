* ============================================================================
* lvq_learn.spice  column learn and refresh circuit and its PTAT bias
* ============================================================================

.include lvq_sizes.spice

* PTAT bias of the column
* Two vertical PNPs at a 1:8 emitter ratio set UT ln 8 across a long lvt
* nfet with its gate on VDD, so the core current rises with temperature,
* and with the supply through the nfet's gate drive. The core mirror and
* nfets are lvt, because VBE and a standard pfet's VSG leave the nfet
* under the resistor no drain voltage at ss_cold and 1.62 V. NB is the
* gate of a grounded diode of sink units. PB is the gate of a standard
* pfet diode, which the comparator tail mirrors 10:1 and the gain load
* 1:1. The start-up pulls PC down into E1 while the copy XMS2 of the core
* current carries none.
.subckt lvq_ptat VDD VSS PB NB

* core
XMP1  NC   PC   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W={ptat_p_w} L={ptat_p_l} m={ptat_p_m} mult={ptat_p_m}
XMP2  PC   PC   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W={ptat_p_w} L={ptat_p_l} m={ptat_p_m} mult={ptat_p_m}
XMN1  NC   NC   E1   VSS sky130_fd_pr__nfet_01v8_lvt W={ptat_n_w} L={ptat_n_l}
XMN2  PC   NC   S2   VSS sky130_fd_pr__nfet_01v8_lvt W={ptat_n_w} L={ptat_n_l}
XMR   S2   VDD  E2   VSS sky130_fd_pr__nfet_01v8_lvt W={ptat_r_w} L={ptat_r_l}
XQ1   VSS  VSS  E1   sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2   VSS  VSS  E2   sky130_fd_pr__pnp_05v5_W0p68L0p68 m={ptat_q_m} mult={ptat_q_m}

* outputs
XMP3  NB   PC   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W={ptat_p_w} L={ptat_p_l}
XMNB  NB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 W={rsink_w} L={rsink_l} m={ptat_nb_m} mult={ptat_nb_m}
XMNP  PB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 W={rsink_w} L={rsink_l} m={ptat_pb_m} mult={ptat_pb_m}
XMPB  PB   PB   VDD  VDD sky130_fd_pr__pfet_01v8 W={ptat_pb_w} L={cmp_tail_l}

* start-up
XMS1  X    NC   VDD  VDD sky130_fd_pr__pfet_01v8 W={ptat_su_w} L={ptat_su_l}
XMS2  X    NC   E1   VSS sky130_fd_pr__nfet_01v8_lvt W={ptat_sn_w} L={ptat_n_l}
XMS3  PC   X    E1   VSS sky130_fd_pr__nfet_01v8 W={ptat_sd_w} L={ptat_sd_l}

.ends lvq_ptat

.subckt lvq_learn X YDA LSB LEARN ARM STROBE RD POLB CMP IREFN IREFP VBN VBP
+ VDN VBF VBT VDD VSS

* biases
* The reference inputs and the master gates are one net each. A metal
* resistor of one square keeps the two port names apart for LVS.
XPT   VDD  VSS  PB   NB   lvq_ptat
XPB   VBN  VBP  VDN  VBF  VBT  VDD  VSS  lvq_pumpbias
RJN   IREFN VBN sky130_fd_pr__res_generic_m1 W={join_w} L={join_l}
RJP   IREFP VBP sky130_fd_pr__res_generic_m1 W={join_w} L={join_l}

* follower reference into VBF
XMFN  FD   NB   VSS  VSS sky130_fd_pr__nfet_01v8 W={rsink_w} L={rsink_l} m={fref_m} mult={fref_m}
XMFD  FD   FD   VDD  VDD sky130_fd_pr__pfet_01v8 W={fref_p_w} L={fref_p_l}
XMFC  VBF  FD   VDD  VDD sky130_fd_pr__pfet_01v8 W={fref_p_w} L={fref_p_l}

* reference select
XMXN  X    LEARN  REF  VSS sky130_fd_pr__nfet_01v8 W={mux_w} L={mux_l}
XMXP  X    LEARNB REF  VDD sky130_fd_pr__pfet_01v8 W={mux_w} L={mux_l}
XMYN  YDA  LEARNB REF  VSS sky130_fd_pr__nfet_01v8 W={mux_w} L={mux_l}
XMYP  YDA  LEARN  REF  VDD sky130_fd_pr__pfet_01v8 W={mux_w} L={mux_l}

* replica of the readout follower and select
XMRP  VDD  REF  QS   VSS sky130_fd_pr__nfet_01v8 W={rep_w} L={rep_l} m={rep_m} mult={rep_m}
XMQL  QS   VDD  REFS VSS sky130_fd_pr__nfet_01v8 W={rep_sel_w} L={rep_sel_l} m={rep_sel_m} mult={rep_sel_m}

* follower sinks
XMRS  RD   NB   VSS  VSS sky130_fd_pr__nfet_01v8 W={rsink_w} L={rsink_l} m={rsink_m} mult={rsink_m}
XMQS  REFS NB   VSS  VSS sky130_fd_pr__nfet_01v8 W={rsink_w} L={rsink_l} m={rep_sink_m} mult={rep_sink_m}

* discharge on ARM
* The replica side has one switch for each select unit, so that the off
* leakage is the same fraction of both sink currents at the hot corner.
XMAR  RD   ARM  VSS  VSS sky130_fd_pr__nfet_01v8 W={arm_w} L={arm_l}
XMAQ  REFS ARM  VSS  VSS sky130_fd_pr__nfet_01v8 W={arm_w} L={arm_l} m={rep_sel_m} mult={rep_sel_m}

* comparator pair and load
XMT   CS   PB   VDD  VDD sky130_fd_pr__pfet_01v8 W={cmp_tail_w} L={cmp_tail_l} m={cmp_tail_m} mult={cmp_tail_m}
XMP1  D1   REFS CS   VDD sky130_fd_pr__pfet_01v8_lvt W={cmp_pair_w} L={cmp_pair_l}
XMP2  OUT  RD   CS   VDD sky130_fd_pr__pfet_01v8_lvt W={cmp_pair_w} L={cmp_pair_l}
XMN1  D1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 W={cmp_load_w} L={cmp_load_l} m={cmp_load_m} mult={cmp_load_m}
XMN2  OUT  D1   VSS  VSS sky130_fd_pr__nfet_01v8 W={cmp_load_w} L={cmp_load_l} m={cmp_load_m} mult={cmp_load_m}

* gain stage and output inverter
* The pair's output swings only up to its common source, which lies near
* 0.4 V at y = 0.5 V, so a logic inverter cannot take it directly. The
* gain stage runs at the current density of the load and trips where the
* pair balances.
XMG   O2   OUT  VSS  VSS sky130_fd_pr__nfet_01v8 W={gain_n_w} L={gain_n_l}
XMGL  O2   PB   VDD  VDD sky130_fd_pr__pfet_01v8 W={gain_p_w} L={gain_p_l} m={gain_p_m} mult={gain_p_m}

* comparator reset on ARM
* ARM holds both inputs of the pair low, where mismatch alone would set
* CMP, so ARM also holds OUT low and O2 high. CMP is then low when ARM
* ends, at any width of ARM, and the flag sets only on a flip.
XMAO  O2   ARMB VDD  VDD sky130_fd_pr__pfet_01v8 W={arm_w} L={arm_l}
XMAZ  OUT  ARM  VSS  VSS sky130_fd_pr__nfet_01v8 W={arm_w} L={arm_l}
XMCN  CMP  O2   VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMCP  CMP  O2   VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}

* control inverters
XMLN  LEARNB LEARN VSS VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMLP  LEARNB LEARN VDD VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMBN  LSBB   LSB   VSS VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMBP  LSBB   LSB   VDD VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMAN  ARMB   ARM   VSS VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMAP  ARMB   ARM   VDD VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}

* capture flag, set by CMP and cleared by ARM
* CMP falls slowly when YDA returns to rest, because the gain stage pulls
* O2 up with a few nanoamperes, and D follows LSB again by then. The flag
* gives the latch one rising clock per conversion and none on that fall.
XMF1  FLAG  ARM   VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMF2  FLAG  FLAGB VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMF3  F1    ARM   VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMF4  FLAG  FLAGB F1   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMF5  FLAGB CMP   VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMF6  FLAGB FLAG  VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMF7  F2    CMP   VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMF8  FLAGB FLAG  F2   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}

* clock select, STROBE when learning and the flag in refresh
XMK1  CLKB LEARN  K1   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMK2  K1   STROBE VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMK3  CLKB LEARNB K2   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMK4  K2   FLAG   VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMK5  K3   LEARN  VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMK6  K3   STROBE VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMK7  CLKB LEARNB K3   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMK8  CLKB FLAG   K3   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMKN  CLK  CLKB   VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMKP  CLK  CLKB   VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}

* data select, NOT CMP when learning and LSB in refresh
XMD1  D    LEARN  J1   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMD2  J1   CMP    VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMD3  D    LEARNB J2   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMD4  J2   LSBB   VSS  VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XMD5  J3   LEARN  VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMD6  J3   CMP    VDD  VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMD7  D    LEARNB J3   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XMD8  D    LSBB   J3   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}

* edge-triggered latch, ARM presets POLB high
* Six NAND gates as in the classic preset flip-flop. No node is driven
* from two sides at a clock edge, and a change of D while CLK is high is
* ignored.
XML1P1 N1    ARMB  VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML1P2 N1    N4    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML1P3 N1    N2    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML1N1 N1    ARMB  N1A   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML1N2 N1A   N4    N1B   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML1N3 N1B   N2    VSS   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML2P1 N2    N1    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML2P2 N2    CLK   VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML2N1 N2    N1    N2A   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML2N2 N2A   CLK   VSS   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML3P1 N3    N2    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML3P2 N3    CLK   VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML3P3 N3    N4    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML3N1 N3    N2    N3A   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML3N2 N3A   CLK   N3B   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML3N3 N3B   N4    VSS   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML4P1 N4    N3    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML4P2 N4    D     VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML4N1 N4    N3    N4A   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML4N2 N4A   D     VSS   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML5P1 POLB  ARMB  VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML5P2 POLB  N2    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML5P3 POLB  QB    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML5N1 POLB  ARMB  POLBA VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML5N2 POLBA N2    POLBB VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML5N3 POLBB QB    VSS   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML6P1 QB    POLB  VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML6P2 QB    N3    VDD   VDD sky130_fd_pr__pfet_01v8 W={logic_p_w} L={logic_l}
XML6N1 QB    POLB  QBA   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}
XML6N2 QBA   N3    VSS   VSS sky130_fd_pr__nfet_01v8 W={logic_n_w} L={logic_l}

.ends lvq_learn
