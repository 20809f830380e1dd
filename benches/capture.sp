lvq capture bench: latch clock of a refresh conversion whose row is selected as ARM rises
* ============================================================================
* capture.sp  refresh capture after ARM, two ARM widths
* ============================================================================

.param vdd   = 1.8
.param iref  = 1n
.param vz    = 0.3
.param rest  = 0.4
.param code0 = 0.46875
.param code  = 15.625m
.param tcode = 20u

* The row's SEL and ARM rise together, and the first code follows the end
* of ARM at once. Every edge takes 5 ns, as from a logic buffer.
.param tfast = 5n
.param tstep = 5n
.param aon   = 2u
.param arm1  = 2u
.param arm2  = 5u
.param start1 = {aon+arm1}
.param start2 = {aon+arm2}
.param tend  = {start2+5*tcode}

* stored levels
* The selected cell lies between code 2 and code 3, so the comparator
* flips in code 3 (LSB 1) and LSB is 0 at rest and in codes 0 and 2: a
* clock before the flip leaves POLB at 0. The other three cells of each
* column hold 0.8, 1.2 and 1.5 V with their rows off.
.param ysel = 0.5078

* supplies and references, one pair for each column
Vdd      vdd     0 {vdd}
Irefn1   vdd     irefn1 {iref}
Irefp1   irefp1  0      {iref}
Irefn2   vdd     irefn2 {iref}
Irefp2   irefp2  0      {iref}
Vzp      zp      0 {vz}
Vzn      zn      0 {vz}

* column controls, refresh mode
Vlearn   learn   0 0
Vstb     strobe  0 0
Varm1    arm1    0 PWL(0 0 {aon} 0 {aon+tfast} {vdd} {start1} {vdd} {start1+tfast} 0)
Varm2    arm2    0 PWL(0 0 {aon} 0 {aon+tfast} {vdd} {start2} {vdd} {start2+tfast} 0)

* row controls, row selected with ARM and pump off
Vsel     sel     0 PWL(0 0 {aon} 0 {aon+tfast} {vdd})
Voff     off     0 0
Vsn      sn      0 0
Vspb     spb     0 {vdd}

* staircase and LSB of each column, five codes from the end of ARM
Vyda1    yda1    0 PWL(0 {rest} {start1} {rest}
+   {start1+0*tcode+tstep} {code0+0*code} {start1+1*tcode} {code0+0*code}
+   {start1+1*tcode+tstep} {code0+1*code} {start1+2*tcode} {code0+1*code}
+   {start1+2*tcode+tstep} {code0+2*code} {start1+3*tcode} {code0+2*code}
+   {start1+3*tcode+tstep} {code0+3*code} {start1+4*tcode} {code0+3*code}
+   {start1+4*tcode+tstep} {code0+4*code})
Vlsb1    lsb1    0 PWL(0 0 {start1} 0
+   {start1+1*tcode} 0 {start1+1*tcode+tstep} {vdd}
+   {start1+2*tcode} {vdd} {start1+2*tcode+tstep} 0
+   {start1+3*tcode} 0 {start1+3*tcode+tstep} {vdd}
+   {start1+4*tcode} {vdd} {start1+4*tcode+tstep} 0)
Vyda2    yda2    0 PWL(0 {rest} {start2} {rest}
+   {start2+0*tcode+tstep} {code0+0*code} {start2+1*tcode} {code0+0*code}
+   {start2+1*tcode+tstep} {code0+1*code} {start2+2*tcode} {code0+1*code}
+   {start2+2*tcode+tstep} {code0+2*code} {start2+3*tcode} {code0+2*code}
+   {start2+3*tcode+tstep} {code0+3*code} {start2+4*tcode} {code0+3*code}
+   {start2+4*tcode+tstep} {code0+4*code})
Vlsb2    lsb2    0 PWL(0 0 {start2} 0
+   {start2+1*tcode} 0 {start2+1*tcode+tstep} {vdd}
+   {start2+2*tcode} {vdd} {start2+2*tcode+tstep} 0
+   {start2+3*tcode} 0 {start2+3*tcode+tstep} {vdd}
+   {start2+4*tcode} {vdd} {start2+4*tcode+tstep} 0)

* stored levels, forced
Vy11     xc11.y  0 {ysel}
Vy12     xc12.y  0 0.8
Vy13     xc13.y  0 1.2
Vy14     xc14.y  0 1.5
Vy21     xc21.y  0 {ysel}
Vy22     xc22.y  0 0.8
Vy23     xc23.y  0 1.2
Vy24     xc24.y  0 1.5

* In refresh the column's X follows the selected cell's input.
Vx       x       0 {ysel}

* devices under test
Xl1    x yda1 lsb1 learn arm1 strobe rd1 polb1 cmp1 irefn1 irefp1 vbn1 vbp1 vdn1 vbf1 vbt1 vdd 0 lvq_learn
Xc11   x vbn1 vbp1 vdn1 sn spb polb1 sel rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xc12   x vbn1 vbp1 vdn1 sn spb polb1 off rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xc13   x vbn1 vbp1 vdn1 sn spb polb1 off rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xc14   x vbn1 vbp1 vdn1 sn spb polb1 off rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xl2    x yda2 lsb2 learn arm2 strobe rd2 polb2 cmp2 irefn2 irefp2 vbn2 vbp2 vdn2 vbf2 vbt2 vdd 0 lvq_learn
Xc21   x vbn2 vbp2 vdn2 sn spb polb2 sel rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Xc22   x vbn2 vbp2 vdn2 sn spb polb2 off rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Xc23   x vbn2 vbp2 vdn2 sn spb polb2 off rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Xc24   x vbn2 vbp2 vdn2 sn spb polb2 off rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V.
.nodeset v(vdn1)={vdd/7} v(vbn1)=0.5 v(vbp1)={vdd-0.6}
.nodeset v(vdn2)={vdd/7} v(vbn2)=0.5 v(vbp2)={vdd-0.6}

.csparam half   = {vdd/2}
.csparam tclear = {aon+0.2u}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam tcode  = {tcode}
.csparam tend   = {tend}
.csparam tread  = {tend-1u}

* Gear with trtol = 1, which takes the estimate of each step's truncation
* error at its full size, where the default of 7 divides it by seven, as
* in the conversion bench (design review D14).
.option method=gear trtol=1

* A column's clock is early when the latch's clock is high at any time
* from 0.2 us after ARM rises, by when ARM has cleared the flag, to the
* edge of the code in which CMP last rises. CMP's last rise is the
* comparator's flip; a rise of CMP before it that sets the flag is
* counted through the clock. A column whose CMP is low at the end has not
* flipped and counts as early too, since no flip clocked its latch. A
* POLB that has left its preset by that edge with no clock is counted on
* its own, since no input of the static latch can change it then
* (design review D14).
.control
tran 0.1u $&tend

* A transient that stops early has no reading at its end.
let last = -1
meas tran last find v(sel) at=$&tread
if last lt half
  echo "the capture run did not reach its end"
end

let early = 0
let unclocked = 0
foreach k 1 2
  let bad = 1
  if $k eq 1
    let start = start1
  else
    let start = start2
  end
  let atend = -1
  let armed = -1
  let held = -1
  let level = -1
  let clocked = 100
  meas tran atend find v(cmp$k) at=$&tread
  meas tran armed find v(cmp$k) at=$&start
  echo "cmp_at_arm_end = $&armed"
  if (last gt half) & (atend gt half)
    * CMP's last rise before tread is the sample after its last low one.
    let low = (v(cmp$k) lt half) * (time gt start) * (time lt tread)
    let rise = vecmax(time * low)
    let flip = floor((rise - start) / tcode)
    if flip lt 0
      let flip = 0
    end
    let edge = start + flip * tcode
    let window = (time gt tclear) * (time lt edge)
    let clocked = vecmax(v(xl{$k}.clk) * window)
    meas tran held  find v(polb$k) at=$&edge
    meas tran level find v(polb$k) at=$&tread
    echo "flip_code = $&flip"
    echo "clock_before_flip = $&clocked"
    echo "polb_at_flip = $&held"
    echo "polb_captured = $&level"
    if (held lt -0.5) | (level lt -0.5)
      echo "column $k: a reading of POLB is missing"
    else
      if clocked lt half
        let bad = 0
      else
        echo "column $k: the latch is clocked before the code in which CMP flips"
      end
      if (clocked lt half) & (held lt half)
        echo "column $k: POLB leaves its preset with no clock"
        let unclocked = unclocked + 1
      end
    end
  else
    echo "column $k: CMP is low at the end of the run, so no flip clocked the latch"
  end
  let early = early + bad
end
echo "unclocked_changes = $&unclocked"
echo "early_clocks = $&early"
.endc

.end
