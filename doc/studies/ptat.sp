* ptat study: currents of the column's PTAT bias and its start-up from a dead supply
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
.include ../../spice/lvq_learn.spice

* ============================================================================
* ptat.sp  PTAT bias of lvq_learn alone, with a tail copy and a sink unit
* ============================================================================
* The supply ramps from zero in 10 us. The copies read the bias at 450 us,
* short of the run's last point, and the times at which the tail copy
* first reaches half and 99 % of it. At ss and -40 C the core runs by
* 100 us, but the sink diode's 256 um2 of gate charges slowly from the
* core's copy, so the tail follows later.

Vdd  vdd 0 PWL(0 0 10u {vdd})
Xp   vdd 0 pb nb lvq_ptat

* tail copy and sink unit
Vt   ct  0 0.9
Xmt  ct  pb vdd vdd sky130_fd_pr__pfet_01v8 W={cmp_tail_w} L={cmp_tail_l} m={cmp_tail_m} mult={cmp_tail_m}
Vs   cs  0 0.5
Xms  cs  nb 0 0 sky130_fd_pr__nfet_01v8 W={rsink_w} L={rsink_l}

.control
set num_threads=1
tran 0.2u 500u
meas tran tail find i(vt) at=450u
meas tran sink find i(vs) at=450u
meas tran supply find i(vdd) at=450u
let half = tail / 2
let most = tail * 0.99
meas tran thalf when i(vt)=$&half rise=1
meas tran tmost when i(vt)=$&most rise=1
let tail_na = tail * 1e9
let sink_na = -sink * 1e9
let supply_na = -supply * 1e9
let half_us = thalf * 1e6
let most_us = tmost * 1e6
echo "study tail_na $&tail_na sink_na $&sink_na supply_na $&supply_na half_us $&half_us settled_us $&most_us"
.endc
.end
