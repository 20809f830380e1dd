lvq store bench: capacitance of y from a known charge in hold
* ============================================================================
* store.sp  capacitance of y as the pump sees it
* ============================================================================

.param vdd    = 1.8
.param iref   = 1n
.param vz     = 0.3
.param rest   = 0.453125
.param level  = 0.98
.param inject = 40p
.param tstart = 0.1m
.param tstop  = 1.1m
.param tedge  = 1u
.param tread  = 1.2m

* supplies and references
Vdd   vdd   0 {vdd}
Irefn vdd   irefn {iref}
Irefp irefp 0     {iref}
Vx    x     0 1.0
Vsel  sel   0 0
Vzp   zp    0 {vz}
Vzn   zn    0 {vz}
Vsn   sn    0 0
Vspb  spb   0 {vdd}
Vpolb polb  0 0

* The column's own bias comes from its learn circuit, held in learning
* mode with ARM low. Its latch drives a node of its own, since POLB of
* the cells is the bench's.
Vlearn learn  0 {vdd}
Varm   arm    0 0
Vstb   strobe 0 0
Vyda   yda    0 {rest}
Vlsb   lsb    0 0
Xl     x yda lsb learn arm strobe rd lpolb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V.
.nodeset v(vdn)={vdd/7} v(vbn)=0.5 v(vbp)={vdd-0.6}

* two held cells, one fed a known charge
* The charge of the trapezoid is inject times (tstop - tstart). The swing
* of 43 mV about 1.0 V is ten steps, so the gates on y see the range of a
* step's neighbourhood and the hold leak of the held twin is taken out.
Xfed  x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell
Xheld x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell
Ifed  0 xfed.y PWL(0 0 {tstart} 0 {tstart+tedge} {inject} {tstop} {inject} {tstop+tedge} 0)

.ic v(xfed.y)={level} v(xheld.y)={level}

* At the default reltol a node near 1 V is solved to about 1 mV, a few
* percent of the swing, so this bench asks for 1e-5.
.option reltol=1e-5

.csparam charge = {inject*(tstop-tstart)}
.csparam tbegin = {tstart-10u}
.csparam tend   = {tread}

.tran 1u {tread}

.control
run
meas tran fed0  find v(xfed.y)  at=$&tbegin
meas tran fed1  find v(xfed.y)  at=$&tend
meas tran held0 find v(xheld.y) at=$&tbegin
meas tran held1 find v(xheld.y) at=$&tend
let fed = fed1 - fed0
let held = held1 - held0
let total = charge
echo "charge_c = $&total"
echo "fed_v = $&fed"
echo "held_v = $&held"
.endc

.end
