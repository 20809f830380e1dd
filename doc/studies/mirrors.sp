* mirrors study: designed and simulated ratio of each bias mirror of the column and its cell
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
.include ../../spice/lvq_learn.spice
.include ../../spice/lvq_pumpbias.spice
.include ../../spice/lvq_cell.spice

* ============================================================================
* mirrors.sp  column bias mirrors at one operating point
* ============================================================================
* A mirror is named by its gate net in the lines printed.

* supplies and references
Vdd    vdd    0 {vdd}
Irefn  vdd    irefn 1n
Irefp  irefp  0     1n

* column in learning mode
Vlearn learn  0 {vdd}
Varm   arm    0 0
Vstb   strobe 0 0
Vlsb   lsb    0 0
Vyda   yda    0 0.453125
Vx     x      0 1.0
Xl     x yda lsb learn arm strobe rd polb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn

* one cell, selected, pump off
Vsel   sel    0 {vdd}
Vsn    sn     0 0
Vspb   spb    0 {vdd}
Vzp    zp     0 0.3
Vzn    zn     0 0.3
Xc     x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell
Vy     xc.y   0 1.0

* pump source copies
* The cell's sources carry no current outside a strobe, so each is copied
* with its drain held at y = 1.0 V and its source on the rail.
Vyn    yn     0 1.0
Xdn    yn vbn vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L={pump_n_l}
+      ad={pump_n_w*pump_n_ext} pd={2*(pump_n_w+pump_n_ext)}
+      as={pump_n_w*gap} ps={2*(pump_n_w+gap)}
Vyp    yp     0 1.0
Xup    yp vbp vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L={pump_p_l}
+      ad={pump_p_w*pump_p_ext} pd={2*(pump_p_w+pump_p_ext)}
+      as={pump_p_w*gap} ps={2*(pump_p_w+gap)}

* The biases start near their levels as in the benches, where from a zero
* start the reference found no DC path and VBN settled above 200 V. POLB
* starts at its preset.
.nodeset v(vdn)={vdd/7} v(vbn)=0.5 v(vbp)={vdd-0.6}
.nodeset v(polb)={vdd}

* designed ratios
.csparam pc_xmp3  = {1/ptat_p_m}
.csparam nb_xmnp  = {ptat_pb_m/ptat_nb_m}
.csparam nb_xmrs  = {rsink_m/ptat_nb_m}
.csparam nb_xmqs  = {rep_sink_m/ptat_nb_m}
.csparam nb_xmfn  = {fref_m/ptat_nb_m}
.csparam pb_xmt   = {cmp_tail_m*cmp_tail_w/ptat_pb_w}
.csparam pb_xmgl  = {gain_p_w*cmp_tail_l/(gain_p_l*ptat_pb_w)}
.csparam vbf_xmsx = {sink_max_m/dbias_m}
.csparam vbf_xmsn = {sink_min_m/dbias_m}
.csparam vbt_xmzt = {dtail_n}

.control
set num_threads=1
op

* PTAT core
let input = abs(@m.xl.xpt.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let output = abs(@m.xl.xpt.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let ratio = output / input
echo "study pc xmp1 in_na $&input out_na $&output designed 1 simulated $&ratio"
let output = abs(@m.xl.xpt.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let ratio = output / input
echo "study pc xmp3 in_na $&input out_na $&output designed $&pc_xmp3 simulated $&ratio"

* NB diode
let input = abs(@m.xl.xpt.xmnb.msky130_fd_pr__nfet_01v8[id]) * 1e9
let output = abs(@m.xl.xpt.xmnp.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study nb xmnp in_na $&input out_na $&output designed $&nb_xmnp simulated $&ratio"
let output = abs(@m.xl.xmrs.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study nb xmrs in_na $&input out_na $&output designed $&nb_xmrs simulated $&ratio"
let output = abs(@m.xl.xmqs.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study nb xmqs in_na $&input out_na $&output designed $&nb_xmqs simulated $&ratio"
let output = abs(@m.xl.xmfn.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study nb xmfn in_na $&input out_na $&output designed $&nb_xmfn simulated $&ratio"

* PB diode
let input = abs(@m.xl.xpt.xmpb.msky130_fd_pr__pfet_01v8[id]) * 1e9
let output = abs(@m.xl.xmt.msky130_fd_pr__pfet_01v8[id]) * 1e9
let ratio = output / input
echo "study pb xmt in_na $&input out_na $&output designed $&pb_xmt simulated $&ratio"
let output = abs(@m.xl.xmgl.msky130_fd_pr__pfet_01v8[id]) * 1e9
let ratio = output / input
echo "study pb xmgl in_na $&input out_na $&output designed $&pb_xmgl simulated $&ratio"

* follower reference
let input = abs(@m.xl.xmfd.msky130_fd_pr__pfet_01v8[id]) * 1e9
let output = abs(@m.xl.xmfc.msky130_fd_pr__pfet_01v8[id]) * 1e9
let ratio = output / input
echo "study fd xmfc in_na $&input out_na $&output designed 1 simulated $&ratio"

* distance sinks and copy
let input = abs(@m.xl.xpb.xmbf.msky130_fd_pr__nfet_01v8[id]) * 1e9
let output = abs(@m.xc.xmsx.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study vbf xmsx in_na $&input out_na $&output designed $&vbf_xmsx simulated $&ratio"
let output = abs(@m.xc.xmsn.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study vbf xmsn in_na $&input out_na $&output designed $&vbf_xmsn simulated $&ratio"
let output = abs(@m.xl.xpb.xmbc.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study vbf xmbc in_na $&input out_na $&output designed 1 simulated $&ratio"

* distance tail chain
let input = abs(@m.xl.xpb.xmbt1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let output = abs(@m.xc.xmzt.msky130_fd_pr__pfet_01v8[id]) * 1e9
let ratio = output / input
echo "study vbt xmzt in_na $&input out_na $&output designed $&vbt_xmzt simulated $&ratio"

* pump masters
let input = abs(@m.xl.xpb.xmmn.msky130_fd_pr__nfet_01v8[id]) * 1e9
let output = abs(@m.xdn.msky130_fd_pr__nfet_01v8[id]) * 1e12
let ratio = output * 1e-12 / 1e-9
echo "study vbn xmds in_na $&input out_pa $&output simulated $&ratio"
let input = abs(@m.xl.xpb.xmmp.msky130_fd_pr__pfet_01v8[id]) * 1e9
let output = abs(@m.xup.msky130_fd_pr__pfet_01v8[id]) * 1e12
let ratio = output * 1e-12 / 1e-9
echo "study vbp xmus in_na $&input out_pa $&output simulated $&ratio"

* comparator load
let input = abs(@m.xl.xmn1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let output = abs(@m.xl.xmn2.msky130_fd_pr__nfet_01v8[id]) * 1e9
let ratio = output / input
echo "study d1 xmn2 in_na $&input out_na $&output designed 1 simulated $&ratio"
.endc
.end
