lvq update bench: single and repeated updates at both ends of the stored range
* ============================================================================
* update.sp  settled step and asymmetry of single and repeated updates
* ============================================================================

.param vdd   = 1.8
.param iref  = 1n
.param vz    = 0.3
.param rest  = 0.453125
.param tedge = 2n
.param tpump = 1m
.param tcyc  = 1.1m
.param t0    = 100u
.param tend  = 4.5m

* supplies and references
Vdd   vdd   0 {vdd}
Irefn vdd   irefn {iref}
Irefp irefp 0     {iref}
Vx    x     0 1.0
Vsel  sel   0 0
Vzp   zp    0 {vz}
Vzn   zn    0 {vz}
Vlo   polb0 0 0
Vhi   polb1 0 {vdd}

* strobes, one update and three at the learning cycle
Vsn1  sn1  0 PWL(0 0 {t0} 0 {t0+tedge} {vdd} {t0+tpump} {vdd} {t0+tpump+tedge} 0)
Vspb1 spb1 0 PWL(0 {vdd} {t0} {vdd} {t0+tedge} 0 {t0+tpump} 0 {t0+tpump+tedge} {vdd})
Vsn3  sn3  0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tpump-tedge} {tcyc} 3)
Vspb3 spb3 0 PULSE({vdd} 0 {t0} {tedge} {tedge} {tpump-tedge} {tcyc} 3)
Vsn0  sn0  0 0
Vspb0 spb0 0 {vdd}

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

* cells at 0.5 V
Xsu1  x vbn vbp vdn sn1 spb1 polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xsd1  x vbn vbp vdn sn1 spb1 polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xru1  x vbn vbp vdn sn3 spb3 polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xrd1  x vbn vbp vdn sn3 spb3 polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xhu1  x vbn vbp vdn sn0 spb0 polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xhd1  x vbn vbp vdn sn0 spb0 polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell

* cells at 1.5 V
Xsu2  x vbn vbp vdn sn1 spb1 polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xsd2  x vbn vbp vdn sn1 spb1 polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xru2  x vbn vbp vdn sn3 spb3 polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xrd2  x vbn vbp vdn sn3 spb3 polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xhu2  x vbn vbp vdn sn0 spb0 polb0 sel rd vbf vbt zp zn vdd 0 lvq_cell
Xhd2  x vbn vbp vdn sn0 spb0 polb1 sel rd vbf vbt zp zn vdd 0 lvq_cell

* stored levels
.ic v(xsu1.y)=0.5 v(xsd1.y)=0.5 v(xru1.y)=0.5 v(xrd1.y)=0.5 v(xhu1.y)=0.5 v(xhd1.y)=0.5
.ic v(xsu2.y)=1.5 v(xsd2.y)=1.5 v(xru2.y)=1.5 v(xrd2.y)=1.5 v(xhu2.y)=1.5 v(xhd2.y)=1.5

.csparam tstart = {t0-1u}
.csparam tnext1 = {t0+tcyc-1u}
.csparam tnext2 = {t0+2*tcyc-1u}
.csparam tread  = {tend-1u}

.option method=gear
.tran 1u {tend}

* Each step is y at its reading less y just before its strobe, less the
* drift of the held cell of the same POLB over the same time. The single
* update is read at the end of the run, 3.4 ms after its pump. The
* repeated updates are read just before the next strobe, the last one at
* the end of the run, 1.2 ms after its pump.
.control
run
let missing = 0
foreach level 1 2
  foreach k 0 1 2 3
    if $k = 0
      let t = tstart
    end
    if $k = 1
      let t = tnext1
    end
    if $k = 2
      let t = tnext2
    end
    if $k = 3
      let t = tread
    end
    foreach cell hu hd ru rd su sd
      let {$cell}{$k} = -100
      meas tran {$cell}{$k} find v(x{$cell}{$level}.y) at=$&t
    end
  end
  let lowest = 0
  foreach cell hu hd ru rd su sd
    foreach k 0 1 2 3
      if $cell$k lt lowest
        let lowest = {$cell}{$k}
      end
    end
  end
  if lowest lt -50
    echo "level $level: a reading is missing"
    let missing = missing + 1
  else
    let up = ((su3 - su0) - (hu3 - hu0)) * 1000
    let down = ((sd0 - sd3) + (hd3 - hd0)) * 1000
    let asym = abs(up - down) / ((up + down) / 2) * 100
    echo "single_up_mv = $&up"
    echo "single_down_mv = $&down"
    echo "single_asymmetry_pct = $&asym"
    let up = ((ru1 - ru0) - (hu1 - hu0)) * 1000
    let down = ((rd0 - rd1) + (hd1 - hd0)) * 1000
    let asym = abs(up - down) / ((up + down) / 2) * 100
    echo "repeat_up_mv = $&up"
    echo "repeat_down_mv = $&down"
    echo "repeat_asymmetry_pct = $&asym"
    let up = ((ru2 - ru1) - (hu2 - hu1)) * 1000
    let down = ((rd1 - rd2) + (hd2 - hd1)) * 1000
    let asym = abs(up - down) / ((up + down) / 2) * 100
    echo "repeat_up_mv = $&up"
    echo "repeat_down_mv = $&down"
    echo "repeat_asymmetry_pct = $&asym"
    let up = ((ru3 - ru2) - (hu3 - hu2)) * 1000
    let down = ((rd2 - rd3) + (hd3 - hd2)) * 1000
    let asym = abs(up - down) / ((up + down) / 2) * 100
    echo "repeat_up_mv = $&up"
    echo "repeat_down_mv = $&down"
    echo "repeat_asymmetry_pct = $&asym"
  end
end
echo "missing_readings = $&missing"
.endc

.end
