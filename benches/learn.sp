lvq learn bench: one learning cycle of a cell with x above y and one with x below
* ============================================================================
* learn.sp  learning step and latched polarity of a cell in its column
* ============================================================================

.param vdd    = 1.8
.param iref   = 1n
.param vz     = 0.3
.param rest   = 0.453125
.param y0     = 1.0
.param dx     = 20m
.param tedge  = 1u
.param tarm   = 5u
.param tset   = 100u
.param tstb   = 5u
.param tgap   = 10u
.param tpump  = 1m
.param tafter = 90u

* cycle phases: select and ARM, settle, STROBE, pump, read after the pump
.param aon  = 10u
.param son  = {aon+tarm+tset}
.param pon  = {son+tstb+tgap}
.param poff = {pon+tpump}
.param soff = {poff+tafter+tedge}

* supplies and references, one pair of references for each column
Vdd    vdd    0 {vdd}
Irefn1 vdd    irefn1 {iref}
Irefp1 irefp1 0      {iref}
Irefn2 vdd    irefn2 {iref}
Irefp2 irefp2 0      {iref}
Vzp    zp     0 {vz}
Vzn    zn     0 {vz}

* column controls, learning mode
Vlearn learn  0 {vdd}
Vyda   yda    0 {rest}
Vlsb   lsb    0 0
Varm   arm    0 PWL(0 0 {aon} 0 {aon+tedge} {vdd} {aon+tarm} {vdd} {aon+tarm+tedge} 0)
Vstb   strobe 0 PWL(0 0 {son} 0 {son+tedge} {vdd} {son+tstb} {vdd} {son+tstb+tedge} 0)

* row controls; the row stays selected until y has been read after the pump
Vsel   sel    0 PWL(0 0 {aon-tedge} 0 {aon} {vdd} {soff} {vdd} {soff+tedge} 0)
Vsn    sn     0 PWL(0 0 {pon} 0 {pon+tedge} {vdd} {poff} {vdd} {poff+tedge} 0)
Vspb   spb    0 PWL(0 {vdd} {pon} {vdd} {pon+tedge} 0 {poff} 0 {poff+tedge} {vdd})

* inputs, above y in the first column and below it in the second
Vx1    x1     0 {y0+dx}
Vx2    x2     0 {y0-dx}

* devices under test
Xl1    x1 yda lsb learn arm strobe rd1 polb1 cmp1 irefn1 irefp1 vbn1 vbp1 vdn1 vbf1 vbt1 vdd 0 lvq_learn
Xc1    x1 vbn1 vbp1 vdn1 sn spb polb1 sel rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xl2    x2 yda lsb learn arm strobe rd2 polb2 cmp2 irefn2 irefp2 vbn2 vbp2 vdn2 vbf2 vbt2 vdd 0 lvq_learn
Xc2    x2 vbn2 vbp2 vdn2 sn spb polb2 sel rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell

.ic v(xc1.y)={y0} v(xc2.y)={y0}

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V.
.nodeset v(vdn1)={vdd/7} v(vbn1)=0.5 v(vbp1)={vdd-0.6}
.nodeset v(vdn2)={vdd/7} v(vbn2)=0.5 v(vbp2)={vdd-0.6}

.csparam half   = {vdd/2}
.csparam tidle  = {aon-tedge}
.csparam tlatch = {son+tstb+tedge}
.csparam tbegin = {pon-tedge}
.csparam tend   = {poff-tedge}
.csparam tread  = {poff+tafter}

* The trapezoidal rule flips the latch's cross-coupled pair at edges of
* other inputs in a refresh study at tt, with no clock edge; Gear does
* not, so a flip counted here is the circuit's.
.option method=gear

.tran 1u {soff+20u}

* The step is read from just before the pump to 90 us after it, as in the
* step bench, with the row selected at both ends. The select and ARM move
* y before the pump through the readout device's gate; that shift is
* printed apart as select_mv.
.control
run
let errors = 0
let flips = 0
foreach k 1 2
  if $k = 1
    set store = xc1.y
  else
    set store = xc2.y
  end
  * A failed measure keeps the vector it would have set, so each reading
  * starts from a mark far below any node, and a column with a reading
  * still at the mark counts as wrong in both counters.
  let yidle = -100
  let ybefore = -100
  let yafter = -100
  let platch = -100
  let ppump = -100
  meas tran yidle   find v($store) at=$&tidle
  meas tran ybefore find v($store) at=$&tbegin
  meas tran yafter  find v($store) at=$&tread
  meas tran platch  find v(polb$k) at=$&tlatch
  meas tran ppump   find v(polb$k) at=$&tend
  let missing = (yidle lt -50) | (ybefore lt -50) | (yafter lt -50) | (platch lt -50) | (ppump lt -50)
  if missing
    echo "column $k: a reading is missing"
    let errors = errors + 1
    let flips = flips + 1
  else
    let step = (yafter - ybefore) * 1000
    let select = (ybefore - yidle) * 1000
    let latched = platch gt half
    let held = ppump gt half
    echo "step_mv = $&step"
    echo "select_mv = $&select"
    echo "polb_at_strobe = $&latched"
    echo "polb_at_pump = $&held"
    if latched ne held
      let flips = flips + 1
    end
    if $k = 1
      if step le 0
        let errors = errors + 1
      end
    else
      if step ge 0
        let errors = errors + 1
      end
    end
  end
end
echo "polb_flips = $&flips"
echo "direction_errors = $&errors"
.endc

.end
