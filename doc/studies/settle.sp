* settle study: readout and replica outputs after ARM in learning mode
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
.include ../../spice/lvq_cell.spice
.include ../../spice/lvq_pumpbias.spice
.include ../../spice/lvq_learn.spice

* ============================================================================
* settle.sp  RD and the replica output after ARM, one cell at 1.0 V
* ============================================================================
* As at each level of the offset bench, ARM discharges RD and the replica
* output for 5 us with the bias already running, and the cell is selected
* with x = y = 1.0 V. The study reads when each output comes within 1 mV
* of its value 400 us after ARM falls for the last time.

Vdd    vdd    0 {vdd}
Irefn  vdd    irefn 1n
Irefp  irefp  0     1n
Vx     x      0 1.0
Vlearn learn  0 {vdd}
Vstb   strobe 0 0
Vyda   yda    0 0.453125
Vlsb   lsb    0 0
Varm   arm    0 PWL(0 {vdd} 5u {vdd} 6u 0)
Vsel   sel    0 {vdd}
Vsn    sn     0 0
Vspb   spb    0 {vdd}
Vzp    zp     0 0.3
Vzn    zn     0 0.3

Xl     x yda lsb learn arm strobe rd polb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn
Xc     x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell
.ic v(xc.y)=1.0
.nodeset v(vdn)={vdd/7} v(vbn)=0.5 v(vbp)={vdd-0.6}

.control
set num_threads=1
tran 0.5u 406u
meas tran rdend find v(rd) at=406u
meas tran repend find v(xl.refs) at=406u
* Both outputs overshoot when ARM falls, so each settles at the last
* time it crosses either edge of a band of 1 mV about its final value.
let rdhigh = rdend + 1m
let rdlow = rdend - 1m
let rephigh = repend + 1m
let replow = repend - 1m
let rd1 = 0
let rd2 = 0
let rep1 = 0
let rep2 = 0
meas tran rd1 when v(rd)=$&rdhigh cross=LAST
meas tran rd2 when v(rd)=$&rdlow cross=LAST
meas tran rep1 when v(xl.refs)=$&rephigh cross=LAST
meas tran rep2 when v(xl.refs)=$&replow cross=LAST
let trd = max(rd1, rd2)
let trep = max(rep1, rep2)
let rd_us = (trd - 6u) * 1e6
let rep_us = (trep - 6u) * 1e6
echo "study rd_us $&rd_us replica_us $&rep_us rd_v $&rdend replica_v $&repend"
.endc
.end
