* arm study: discharge on ARM and the capture after the shortest ARM
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
.include ../../spice/lvq_cell.spice
.include ../../spice/lvq_pumpbias.spice
.include ../../spice/lvq_learn.spice

* ============================================================================
* arm.sp  ARM's discharge time and a capture after the shortest ARM
* ============================================================================
* Two columns in refresh mode. In each, a cell at 1.5 V is selected first,
* so that RD starts at its highest, and ARM rises as SEL moves to a cell
* at 0.5078 V. Column 1 holds ARM for 5 us and gives the time after ARM
* rises at which RD and the replica output come within 10 mV of their
* levels at its end, and O2 within 10 mV of the supply. Column 2 holds
* ARM for the shortest width, tshort, and then climbs the codes of the
* capture bench; the study gives its latch clock and POLB at the edge of
* code 3, in which CMP rises.

.param rest   = 0.4
.param code0  = 0.46875
.param code   = 15.625m
.param tcode  = 20u
.param tfast  = 5n
.param tstep  = 5n
.param aon    = 10u
.param tlong  = 5u
.param tshort = 0.1u
.param start  = {aon+tshort}
.param tend   = {start+4*tcode}

Vdd    vdd    0 {vdd}
Irefn1 vdd    irefn1 1n
Irefp1 irefp1 0      1n
Irefn2 vdd    irefn2 1n
Irefp2 irefp2 0      1n
Vx     x      0 0.5078
Vlearn learn  0 0
Vstb   strobe 0 0
Vsn    sn     0 0
Vspb   spb    0 {vdd}
Vzp    zp     0 0.3
Vzn    zn     0 0.3

* row selects, the 1.5 V cell until ARM rises
Vhigh  selhigh 0 PWL(0 {vdd} {aon} {vdd} {aon+tfast} 0)
Vlow   sellow  0 PWL(0 0 {aon} 0 {aon+tfast} {vdd})

* ARM of each column
Varm1  arm1   0 PWL(0 0 {aon} 0 {aon+tfast} {vdd} {aon+tlong} {vdd} {aon+tlong+tfast} 0)
Varm2  arm2   0 PWL(0 0 {aon} 0 {aon+tfast} {vdd} {start} {vdd} {start+tfast} 0)

* reference, at rest for column 1, codes after ARM for column 2
Vyda1  yda1   0 {rest}
Vyda2  yda2   0 PWL(0 {rest} {start} {rest}
+   {start+0*tcode+tstep} {code0+0*code} {start+1*tcode} {code0+0*code}
+   {start+1*tcode+tstep} {code0+1*code} {start+2*tcode} {code0+1*code}
+   {start+2*tcode+tstep} {code0+2*code} {start+3*tcode} {code0+2*code}
+   {start+3*tcode+tstep} {code0+3*code})
Vlsb1  lsb1   0 0
Vlsb2  lsb2   0 PWL(0 0 {start} 0
+   {start+1*tcode} 0 {start+1*tcode+tstep} {vdd}
+   {start+2*tcode} {vdd} {start+2*tcode+tstep} 0
+   {start+3*tcode} 0 {start+3*tcode+tstep} {vdd})

Xl1    x yda1 lsb1 learn arm1 strobe rd1 polb1 cmp1 irefn1 irefp1 vbn1 vbp1 vdn1 vbf1 vbt1 vdd 0 lvq_learn
Xa1    x vbn1 vbp1 vdn1 sn spb polb1 selhigh rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xb1    x vbn1 vbp1 vdn1 sn spb polb1 sellow  rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xl2    x yda2 lsb2 learn arm2 strobe rd2 polb2 cmp2 irefn2 irefp2 vbn2 vbp2 vdn2 vbf2 vbt2 vdd 0 lvq_learn
Xa2    x vbn2 vbp2 vdn2 sn spb polb2 selhigh rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Xb2    x vbn2 vbp2 vdn2 sn spb polb2 sellow  rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Vya1   xa1.y  0 1.5
Vyb1   xb1.y  0 0.5078
Vya2   xa2.y  0 1.5
Vyb2   xb2.y  0 0.5078
.nodeset v(vdn1)={vdd/7} v(vbn1)=0.5 v(vbp1)={vdd-0.6}
.nodeset v(vdn2)={vdd/7} v(vbn2)=0.5 v(vbp2)={vdd-0.6}

.csparam aon   = {aon}
.csparam armed = {aon+tlong}
.csparam edge  = {start+3*tcode}
.csparam tend  = {tend}
.csparam tread = {tend-1u}
.option method=gear trtol=1

.control
set num_threads=1
tran 0.1u $&tend

* Each time is the last crossing of its band before ARM falls.
let off = time lt armed
meas tran rdarm  find v(rd1)     at=$&armed
meas tran reparm find v(xl1.refs) at=$&armed
let high = vecmax(v(vdd))
let rdband  = abs(v(rd1) - rdarm) gt 10m
let repband = abs(v(xl1.refs) - reparm) gt 10m
let o2band  = abs(v(xl1.o2) - high) gt 10m
let rd_ns   = (vecmax(time * rdband * off) - aon) * 1e9
let rep_ns  = (vecmax(time * repband * off) - aon) * 1e9
let o2_ns   = (vecmax(time * o2band * off) - aon) * 1e9
echo "study rd_ns $&rd_ns replica_ns $&rep_ns o2_ns $&o2_ns rd_v $&rdarm replica_v $&reparm"

* capture after the shortest ARM
let window = (time gt aon + 0.2u) * (time lt edge)
let clocked = vecmax(v(xl2.clk) * window)
meas tran polb find v(polb2) at=$&edge
meas tran captured find v(polb2) at=$&tread
echo "study short_arm_clock_before_code3 $&clocked polb_at_code3 $&polb polb_end $&captured"
.endc
.end
