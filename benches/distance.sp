lvq distance bench: z over x at three stored levels
* ============================================================================
* distance.sp  distance minimum, level ratio, slopes and row current
* ============================================================================

.param vdd  = 1.8
.param vz   = 0.3
.param rest = 0.453125

* Supply and references. The pump gets no reference, so its sources are
* off while y is held: the stacks' floating inner nodes otherwise cost
* four times the iterations at each point of the sweep.
Vdd   vdd   0 {vdd}
Irefn vdd   irefn 0
Irefp irefp 0     0
Vsn   sn    0 0
Vspb  spb   0 {vdd}
Vpolb polb  0 0
Vsel  sel   0 0

* The column's own bias, VBF and VBT, comes from its learn circuit, held
* in learning mode with ARM low and x on the middle level.
Vlearn learn  0 {vdd}
Varm   arm    0 0
Vstb   strobe 0 0
Vyda   yda    0 {rest}
Vlsb   lsb    0 0
Vxl    xl     0 1.0
Xl     xl yda lsb learn arm strobe rd lpolb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn

* One cell at each level, x = y + d. Each cell has its own supply and row
* wires, which the row sense holds at vz, so its currents can be read.
Vd    d    0 0
Vx1   x1   d    0.5
Vs1   s1   0    {vdd}
Vp1   zp1  0    {vz}
Vn1   zn1  0    {vz}
Xc1   x1 vbn vbp vdn sn spb polb sel rd vbf vbt zp1 zn1 s1 0 lvq_cell
Vy1   xc1.y 0   0.5
Vx2   x2   d    1.0
Vs2   s2   0    {vdd}
Vp2   zp2  0    {vz}
Vn2   zn2  0    {vz}
Xc2   x2 vbn vbp vdn sn spb polb sel rd vbf vbt zp2 zn2 s2 0 lvq_cell
Vy2   xc2.y 0   1.0
Vx3   x3   d    1.5
Vs3   s3   0    {vdd}
Vp3   zp3  0    {vz}
Vn3   zn3  0    {vz}
Xc3   x3 vbn vbp vdn sn spb polb sel rd vbf vbt zp3 zn3 s3 0 lvq_cell
Vy3   xc3.y 0   1.5

* At x = y a cell draws its tail and its sink units from its supply,
* while its readout and pump are off.
.csparam sinks = {sink_max_m+sink_min_m}

* The sweep over the whole distance gives z at 0.1 and 0.3 V and the row
* current; a fine one near x = y gives the minimum, where the slope of z
* crosses zero between points. Each sweep moves all three cells, so each
* runs once and is read for every cell. Few points keep the run short,
* because the kit's HSPICE compatibility mode takes hundreds of
* iterations at each point of this deck. A row of 16 cells draws 16 times
* a cell's supply current and whatever its row wires give into it.
.control
dc Vd -0.35 0.35 50m
foreach k 1 2 3
  let z = (i(vp$k) - i(vn$k)) * 1e9
  meas dc z0  find z at=0
  meas dc zr1 find z at=0.1
  meas dc zl1 find z at=-0.1
  meas dc zr3 find z at=0.3
  meas dc zl3 find z at=-0.3
  let drawn = -i(vs$k) + (-i(vp$k) + abs(i(vp$k))) / 2 + (-i(vn$k) + abs(i(vn$k))) / 2
  let row = 16 * drawn * 1e6
  let rowmax = vecmax(row)
  let sum = (i(vp$k) + i(vn$k)) * 1e9
  meas dc tail find sum at=0
  meas dc supply find i(vs$k) at=0
  let unit = (-supply * 1e9 - tail) / $&sinks
  let right = (zr1 - z0) * 10
  let left = (zl1 - z0) * 10
  let equivalent = z0 / ((right + left) / 2) * 1e3
  echo "z_0p1_right_na = $&zr1"
  echo "z_0p1_left_na = $&zl1"
  echo "z_0p3_right_na = $&zr3"
  echo "z_0p3_left_na = $&zl3"
  echo "slope_right_na_per_v = $&right"
  echo "slope_left_na_per_v = $&left"
  echo "z_zero_na = $&z0"
  echo "row_current_ua = $&rowmax"
  echo "tail_na = $&tail"
  echo "sink_unit_na = $&unit"
  if $k = 1
    set lowright = "$&zr1"
    set lowleft = "$&zl1"
  end
  if $k = 2
    echo "input_offset_mv = $&equivalent"
  end
  if $k = 3
    let ratio = zr1 / $lowright
    echo "level_ratio = $&ratio"
    let ratio = zl1 / $lowleft
    echo "level_ratio = $&ratio"
  end
end
dc Vd -0.04 0.04 8m
foreach k 1 2 3
  let z = (i(vp$k) - i(vn$k)) * 1e9
  let slope = deriv(z)
  meas dc dmin find v(d) when slope=0
  let offset = dmin * 1e3
  echo "min_offset_mv = $&offset"
end
.endc

.end
