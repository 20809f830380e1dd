lvq step bench: one up and one down pump strobe from three stored levels
* ============================================================================
* step.sp  update step, asymmetry and polarity change of the cell
* ============================================================================

.param vdd   = 1.8
.param iref  = 1n
.param vz    = 0.3
.param rest  = 0.453125
.param tup   = 0.1m
.param tpolb = 1.2m
.param tdown = 1.3m
.param tedge = 1u
.param tpump = 1m

* supplies and references
Vdd   vdd   0 {vdd}
Irefn vdd   irefn {iref}
Irefp irefp 0     {iref}
Vx    x     0 1.0
Vsel  sel   0 0
Vzp   zp    0 {vz}
Vzn   zn    0 {vz}

* row strobes, one up and one down
Vsn   sn   0 PWL(0 0 {tup} 0 {tup+tedge} {vdd} {tup+tpump} {vdd} {tup+tpump+tedge} 0
+                {tdown} 0 {tdown+tedge} {vdd} {tdown+tpump} {vdd} {tdown+tpump+tedge} 0)
Vspb  spb  0 PWL(0 {vdd} {tup} {vdd} {tup+tedge} 0 {tup+tpump} 0 {tup+tpump+tedge} {vdd}
+                {tdown} {vdd} {tdown+tedge} 0 {tdown+tpump} 0 {tdown+tpump+tedge} {vdd})
Vpolb polb 0 PWL(0 0 {tpolb} 0 {tpolb+tedge} {vdd})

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

* device under test
Xc1   x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell
Xc2   x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell
Xc3   x vbn vbp vdn sn spb polb sel rd vbf vbt zp zn vdd 0 lvq_cell

* stored levels
.ic v(xc1.y)=0.6 v(xc2.y)=1.0 v(xc3.y)=1.4

.tran 1u 2.4m

.control
run
foreach store xc1.y xc2.y xc3.y
  meas tran before   find v($store) at=90u
  meas tran afterup  find v($store) at=1.19m
  meas tran beforedn find v($store) at=1.29m
  meas tran afterdn  find v($store) at=2.39m
  let up   = (afterup - before) * 1000
  let down = (beforedn - afterdn) * 1000
  let asym = abs(up - down) / ((up + down) / 2) * 100
  let polarity = abs(beforedn - afterup) * 1000
  echo "up_mv = $&up"
  echo "down_mv = $&down"
  echo "asymmetry_pct = $&asym"
  echo "polarity_mv = $&polarity"
end
.endc

.end
