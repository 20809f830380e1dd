lvq droop bench: hold of the stored level with each polarity
* ============================================================================
* droop.sp  hold droop of the template cell in both POLB states
* ============================================================================

.param vdd   = 1.8
.param iref  = 1n
.param vz    = 0.3
.param rest  = 0.453125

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
Vlo   polb0 0 0
Vhi   polb1 0 {vdd}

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

* device under test, three levels in each polarity
Xa1   x vbn vbp vdn sn spb polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xa2   x vbn vbp vdn sn spb polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xa3   x vbn vbp vdn sn spb polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xb1   x vbn vbp vdn sn spb polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xb2   x vbn vbp vdn sn spb polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xb3   x vbn vbp vdn sn spb polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell

* stored levels
.ic v(xa1.y)=0.5 v(xa2.y)=1.0 v(xa3.y)=1.5
.ic v(xb1.y)=0.5 v(xb2.y)=1.0 v(xb3.y)=1.5

.tran 10u 1m

* Each rate is printed under one name, so the sign-off holds the largest.
.control
run
foreach store xa1.y xa2.y xa3.y xb1.y xb2.y xb3.y
  meas tran start find v($store) at=0
  meas tran stop  find v($store) at=1m
  let rate = abs(stop - start) * 1000
  echo "droop_mv_per_ms = $&rate"
end
.endc

.end
