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
* of its value 400 us after ARM falls.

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
let rdnear = rdend - 1m
let repnear = repend - 1m
meas tran trd when v(rd)=$&rdnear rise=1
meas tran trep when v(xl.refs)=$&repnear rise=1
let rd_us = (trd - 6u) * 1e6
let rep_us = (trep - 6u) * 1e6
echo "study rd_us $&rd_us replica_us $&rep_us rd_v $&rdend replica_v $&repend"
.endc
.end
