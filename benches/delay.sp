lvq delay bench: comparator decision time after a code edge at three overdrives
* ============================================================================
* delay.sp  comparator decision time after a code edge
* ============================================================================

.param vdd   = 1.8
.param iref  = 1n
.param vz    = 0.3
.param code  = 15.625m
.param tedge = 0.1u
.param tpre  = 20u
.param tpost = 40u
.param tgo   = 20u

* Three columns in refresh mode hold y at 0.5, 1.0 and 1.5 V. Each
* column's static trip is found first by operating points, and every code
* edge is placed relative to it. Each edge steps the reference by one
* code, from one side of the trip to the given overdrive on the other: up
* (CMP rises) and down (CMP falls) at 2, 5 and 10 mV.
.param tseg = {tpre+tpost}
.param e1   = {tgo+tpre}
.param e2   = {e1+tseg}
.param e3   = {e2+tseg}
.param e4   = {e3+tseg}
.param e5   = {e4+tseg}
.param e6   = {e5+tseg}
.param tend = {e6+tpost}

* supplies and references, one pair for each column
Vdd    vdd    0 {vdd}
Irefn1 vdd    irefn1 {iref}
Irefp1 irefp1 0      {iref}
Irefn2 vdd    irefn2 {iref}
Irefp2 irefp2 0      {iref}
Irefn3 vdd    irefn3 {iref}
Irefp3 irefp3 0      {iref}
Vzp    zp     0 {vz}
Vzn    zn     0 {vz}

* column controls, refresh mode with the latch held at its preset
Vlearn learn  0 0
Vstb   strobe 0 0
Vlsb   lsb    0 0
Varm   arm    0 0

* row controls, cell selected and pump off
Vsel   sel    0 {vdd}
Vsn    sn     0 0
Vspb   spb    0 {vdd}

* stored levels
Vy1    xc1.y  0 0.5
Vy2    xc2.y  0 1.0
Vy3    xc3.y  0 1.5

* reference of each column, its level plus its trip plus the edges
Vtrip1 trip1  0 0
Vtrip2 trip2  0 0
Vtrip3 trip3  0 0
Vedge  edge   0 PWL(0 0 1u 0 {1u+tedge} {2m-code}
+   {e1} {2m-code}   {e1+tedge} 2m        {e2-tpre} 2m
+   {e2-tpre+tedge} {code-2m}   {e2} {code-2m}   {e2+tedge} -2m   {e3-tpre} -2m
+   {e3-tpre+tedge} {5m-code}   {e3} {5m-code}   {e3+tedge} 5m    {e4-tpre} 5m
+   {e4-tpre+tedge} {code-5m}   {e4} {code-5m}   {e4+tedge} -5m   {e5-tpre} -5m
+   {e5-tpre+tedge} {10m-code}  {e5} {10m-code}  {e5+tedge} 10m   {e6-tpre} 10m
+   {e6-tpre+tedge} {code-10m}  {e6} {code-10m}  {e6+tedge} -10m)
Byda1  yda1   0 V = 0.5 + v(trip1) + v(edge)
Byda2  yda2   0 V = 1.0 + v(trip2) + v(edge)
Byda3  yda3   0 V = 1.5 + v(trip3) + v(edge)

* bracket of each trip, kept by the search
Vbelow1 below1 0 -3m
Vbelow2 below2 0 -3m
Vbelow3 below3 0 -3m
Vabove1 above1 0 3m
Vabove2 above2 0 3m
Vabove3 above3 0 3m

* devices under test
Xl1    x1 yda1 lsb learn arm strobe rd1 polb1 cmp1 irefn1 irefp1 vbn1 vbp1 vdn1 vbf1 vbt1 vdd 0 lvq_learn
Xc1    x1 vbn1 vbp1 vdn1 sn spb polb1 sel rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xl2    x2 yda2 lsb learn arm strobe rd2 polb2 cmp2 irefn2 irefp2 vbn2 vbp2 vdn2 vbf2 vbt2 vdd 0 lvq_learn
Xc2    x2 vbn2 vbp2 vdn2 sn spb polb2 sel rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Xl3    x3 yda3 lsb learn arm strobe rd3 polb3 cmp3 irefn3 irefp3 vbn3 vbp3 vdn3 vbf3 vbt3 vdd 0 lvq_learn
Xc3    x3 vbn3 vbp3 vdn3 sn spb polb3 sel rd3 vbf3 vbt3 zp zn vdd 0 lvq_cell

* In refresh the column's X follows the cell's input; the distance stage
* needs it inside its range.
Vx1    x1     0 0.5
Vx2    x2     0 1.0
Vx3    x3     0 1.5

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V.
.nodeset v(vdn1)={vdd/7} v(vbn1)=0.5 v(vbp1)={vdd-0.6}
.nodeset v(vdn2)={vdd/7} v(vbn2)=0.5 v(vbp2)={vdd-0.6}
.nodeset v(vdn3)={vdd/7} v(vbn3)=0.5 v(vbp3)={vdd-0.6}

.csparam half = {vdd/2}
.csparam tpost = {tpost}
.csparam tseg = {tseg}
.csparam tedge = {tedge}
.csparam e1 = {e1+tedge/2}
.csparam tend = {tend}

.option method=gear

* A decision is CMP crossing half the supply, timed from the middle of
* the code edge. Each window ends where the reference's next step, or
* the run, begins 40 us after the edge's start, four times the limit;
* an edge without a decision in it prints 40, so that the rows fail and
* the text says why.
.control
* static trip of each column
* Every operating point needs gmin stepping, so the trip is bracketed at
* 3 mV either side of y and halved seven times, to 0.05 mV, in nine
* operating points. A column whose CMP is high under the bracket, low
* over it or missing has no trip, and the bench then prints no figures.
foreach k 1 2 3
  alter vtrip$k dc = -3m
end
op
foreach k 1 2 3
  let level = -1
  let level = v(cmp$k)
  if (level lt -0.5) | (level gt half)
    alter vbelow$k dc = 1
  end
  alter vtrip$k dc = 3m
end
op
foreach k 1 2 3
  let level = -1
  let level = v(cmp$k)
  if level lt half
    alter vabove$k dc = -1
  end
end
repeat 7
  foreach k 1 2 3
    let below = @vbelow{$k}[dc]
    let above = @vabove{$k}[dc]
    let middle = 0
    if (below lt 0.5) & (above gt -0.5)
      let middle = (below + above) / 2
    end
    alter vtrip$k dc = $&middle
  end
  op
  foreach k 1 2 3
    let below = @vbelow{$k}[dc]
    let above = @vabove{$k}[dc]
    let middle = @vtrip{$k}[dc]
    let level = -1
    let level = v(cmp$k)
    if (below lt 0.5) & (above gt -0.5)
      if level gt half
        alter vabove$k dc = $&middle
      else
        alter vbelow$k dc = $&middle
      end
    end
  end
end
let ok = 1
foreach k 1 2 3
  let below = @vbelow{$k}[dc]
  let above = @vabove{$k}[dc]
  if (below gt -3.1m) & (above lt 3.1m) & (below lt above)
    let trip = (below + above) / 2
    let mv = trip * 1000
    echo "trip_mv = $&mv"
    alter vtrip$k dc = $&trip
  else
    echo "column $k: CMP does not rise within 3 mV of y"
    let ok = 0
  end
end
if ok
  tran 0.2u $&tend
  foreach k 1 2 3
    let index = 0
    foreach name rise_2mv_us rise_5mv_us rise_10mv_us
      let at = e1 + 2 * index * tseg
      let stop = at - tedge / 2 + tpost
      let d = -1
      meas tran d when v(cmp$k)=$&half rise=1 from=$&at to=$&stop
      let us = (d - at) * 1e6
      if d lt 0
        let us = tpost * 1e6
        echo "column $k: no decision within $&us us of the edge up at $&at s"
      end
      echo "$name = $&us"
      if index = 0
        echo "delay_2mv_us = $&us"
      end
      let index = index + 1
    end
    let index = 0
    foreach name fall_2mv_us fall_5mv_us fall_10mv_us
      let at = e1 + (2 * index + 1) * tseg
      let stop = at - tedge / 2 + tpost
      let d = -1
      meas tran d when v(cmp$k)=$&half fall=1 from=$&at to=$&stop
      let us = (d - at) * 1e6
      if d lt 0
        let us = tpost * 1e6
        echo "column $k: no decision within $&us us of the edge down at $&at s"
      end
      echo "$name = $&us"
      if index = 0
        echo "delay_2mv_us = $&us"
      end
      let index = index + 1
    end
  end
end
.endc

.end
