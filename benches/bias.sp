lvq bias bench: start of the column's PTAT bias from a dead supply
* ============================================================================
* bias.sp  PTAT start-up and static supply current of the column
* ============================================================================

.param vdd    = 1.8
.param iref   = 1n
.param vz     = 0.3
.param rest   = 0.453125
.param vx     = 1.0
.param tup    = 10u
.param tedge  = 1u
.param tmid   = 200u
.param tend   = 4m
.param margin = 0.05

* The PTAT core holds its final current by the end of the ramp at every
* corner, but at ss_cold NB takes 210 us to charge the sink gates through
* its one mirror unit, VBF 0.95 ms and the distance tail's VBT 1.8 ms.
* The run ends at 4 ms, over twice the slowest, so that the end is read
* with the whole column settled.

* supplies and references
* The operating point takes the DC value and the transient the ramp, so
* the one source gives both the static current and the start.
Vdd    vdd    0 DC {vdd} PWL(0 0 {tup} {vdd})
Irefn  vdd    irefn {iref}
Irefp  irefp  0     {iref}
Vzp    zp     0 {vz}
Vzn    zn     0 {vz}

* column controls, learning mode
* The high controls are tied to the supply and the levels rise with it, so
* no input stands above VDD during the ramp. ARM follows the ramp and
* falls at its end to preset the latch. Without it the latch comes up on
* its metastable point and draws 20 uA at tt until solver noise tips it.
Vlearn learn  vdd 0
Varm   arm    0 DC 0 PWL(0 0 {tup} {vdd} {tup+tedge} 0)
Vstb   strobe 0 0
Vlsb   lsb    0 0
Vyda   yda    0 DC {rest} PWL(0 0 {tup} {rest})
Vx     x      0 DC {vx} PWL(0 0 {tup} {vx})

* row controls, cell deselected and pump off
Vsel   sel    0 0
Vsn    sn     0 0
Vspb   spb    vdd 0

* device under test
* The cell loads the column's biases as in use, and its y is left free.
* It is deselected, so RD is held by the column's own sink. A selected
* cell would put its y on RD, and the operating point finds y where the
* pump stacks' leakages balance (1.9 V at ff_hot), whereas the transient
* keeps it near ground. The comparator and latch would then settle in
* different states, 2.5 % apart in supply current at ff_hot.
Xl1    x yda lsb learn arm strobe rd polb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn
Xc1    x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V. POLB
* is set high to match the preset.
.nodeset v(vdn)={vdd/7} v(vbn)=0.5 v(vbp)={vdd-0.6}
.nodeset v(polb)={vdd}

* The trapezoidal rule rings in the supply current of the settled column,
* from step to step between 0.51 and 0.96 uA at ss_cold around the true
* 0.74 uA, so the end reading hangs on the step it falls on. Gear does
* not ring.
.option method=gear

.csparam tmid   = {tmid}
.csparam tend   = {tend}
.csparam margin = {margin}

.tran 5u {tend}

.control
* static current at full supply
op
let static = -i(vdd) * 1e6
echo "supply_ua = $&static"
set supply = "$&static"

* start from a dead supply
run
meas tran idd_mid find i(vdd) at=$&tmid
meas tran idd_end find i(vdd) at=$&tend
let middle = -idd_mid * 1e6
let final = -idd_end * 1e6
let static = $supply
let started = abs(final - static) le (margin * static)
echo "supply_200us_ua = $&middle"
echo "supply_end_ua = $&final"
echo "started = $&started"
.endc

.end
