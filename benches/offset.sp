lvq offset bench: comparator trip point against the stored level at three levels
* ============================================================================
* offset.sp  comparator offset from y at 0.5, 1.0 and 1.5 V
* ============================================================================

.param vdd    = 1.8
.param iref   = 1n
.param vz     = 0.3
.param rest   = 0.453125
.param span   = 20m
.param rate   = 10
.param tedge  = 1u
.param tarm   = 5u
.param tset   = 100u
.param tramp  = {2*span/rate}
.param tlevel = {tarm+tset+tramp}

* Each level takes an ARM pulse, a settle and a ramp of x from y - 20 mV
* to y + 20 mV at 10 mV/ms. After ARM, RD and the replica output come
* within 1 mV of their final values in 33 and 31 us at ss_cold (settle
* study of doc/studies), so the settle of 100 us holds three times the
* slower, and the ramp adds 2 ms before any trip. The trip lags the ramp
* by 1 to 3 us at tt, under 0.05 mV. The window holds the samples of the
* pair fault, whose sigma is near 4 mV, to beyond four sigma.
.param t1 = 0
.param t2 = {tlevel}
.param t3 = {2*tlevel}
.param r1 = {t1+tarm+tset}
.param r2 = {t2+tarm+tset}
.param r3 = {t3+tarm+tset}

* supplies and references
Vdd    vdd    0 {vdd}
Irefn  vdd    irefn {iref}
Irefp  irefp  0     {iref}
Vzp    zp     0 {vz}
Vzn    zn     0 {vz}

* column controls, learning mode
Vlearn learn  0 {vdd}
Vstb   strobe 0 0
Vyda   yda    0 {rest}
Vlsb   lsb    0 0
Varm   arm    0 PWL(0 {vdd} {t1+tarm} {vdd} {t1+tarm+tedge} 0
+                    {t2} 0 {t2+tedge} {vdd} {t2+tarm} {vdd} {t2+tarm+tedge} 0
+                    {t3} 0 {t3+tedge} {vdd} {t3+tarm} {vdd} {t3+tarm+tedge} 0)

* row controls, cell selected and pump off
Vsel   sel    0 {vdd}
Vsn    sn     0 0
Vspb   spb    0 {vdd}

* stored level and input ramp
Vy     xc1.y  0 PWL(0 0.5 {t2} 0.5 {t2+tedge} 1.0 {t3} 1.0 {t3+tedge} 1.5)
Vx     x      0 PWL(0 {0.5-span} {r1} {0.5-span} {r1+tramp} {0.5+span}
+                    {t2} {1.0-span} {r2} {1.0-span} {r2+tramp} {1.0+span}
+                    {t3} {1.5-span} {r3} {1.5-span} {r3+tramp} {1.5+span})

* device under test
Xl1    x yda lsb learn arm strobe rd polb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn
Xc1    x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V.
.nodeset v(vdn)={vdd/7} v(vbn)=0.5 v(vbp)={vdd-0.6}

.csparam half = {vdd/2}
.csparam r1 = {r1}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam t2 = {t2}
.csparam t3 = {t3}

* The ramp moves 0.1 mV in one step of 10 us, which bounds the error of
* the trip point read where CMP crosses half the supply.
.tran 10u {3*tlevel}

.control
run
* Each trip is sought in its own level's window. A level whose CMP never
* rises there keeps its trip at zero, and the bench then prints no offset,
* so that the run and its rows fail rather than read another level's trip.
let trip1 = 0
let trip2 = 0
let trip3 = 0
meas tran trip1 when v(cmp)=$&half rise=1 from=$&r1 to=$&t2
meas tran trip2 when v(cmp)=$&half rise=1 from=$&r2 to=$&t3
meas tran trip3 when v(cmp)=$&half rise=1 from=$&r3
let tripped = (trip1 gt 0) & (trip2 gt 0) & (trip3 gt 0)
if tripped
  meas tran xtrip1 find v(x) at=trip1
  meas tran xtrip2 find v(x) at=trip2
  meas tran xtrip3 find v(x) at=trip3
  let low = (xtrip1 - 0.5) * 1000
  let mid = (xtrip2 - 1.0) * 1000
  let high = (xtrip3 - 1.5) * 1000
  echo "offset_0p5_mv = $&low"
  echo "offset_1p0_mv = $&mid"
  echo "offset_1p5_mv = $&high"
  let worst = low
  if abs(mid) > abs(worst)
    let worst = mid
  end
  if abs(high) > abs(worst)
    let worst = high
  end
  echo "offset_mv = $&worst"
else
  echo "CMP did not trip in every level's window: trips at $&trip1, $&trip2 and $&trip3 s"
end
.endc

.end
