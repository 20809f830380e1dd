lvq distance levels: row-wire current at one distance from four stored levels
* ============================================================================
* distance_levels.sp  distance current at equal |x - y| over level
* ============================================================================

.param vdd   = 1.8
.param delta = 0.1

* supplies and bias
Vdd   vdd  0 {vdd}
Irefn vdd  vbn 1n
Irefp vbp  0   1n
Vsn   sn   0 0
Vspb  spb  0 {vdd}
Vpolb polb 0 0
Vsel  sel  0 0
Vrd   rd   0 0
Ibf   vdd  vbf 25p
Xbf   vbf  vbf 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2
Xpb   vbn vbp vdn vdd 0 lvq_pumpbias

* one cell at each level, x one delta above y, row wires held at vdd/2
Vx1 x1 0 {0.5+delta}
Vp1 zp1 0 {vdd/2}
Vn1 zn1 0 {vdd/2}
Xc1 x1 vbn vbp vdn sn spb polb sel rd vbf zp1 zn1 vdd 0 lvq_cell
Vx2 x2 0 {0.7+delta}
Vp2 zp2 0 {vdd/2}
Vn2 zn2 0 {vdd/2}
Xc2 x2 vbn vbp vdn sn spb polb sel rd vbf zp2 zn2 vdd 0 lvq_cell
Vx3 x3 0 {1.0+delta}
Vp3 zp3 0 {vdd/2}
Vn3 zn3 0 {vdd/2}
Xc3 x3 vbn vbp vdn sn spb polb sel rd vbf zp3 zn3 vdd 0 lvq_cell
Vx4 x4 0 {1.4+delta}
Vp4 zp4 0 {vdd/2}
Vn4 zn4 0 {vdd/2}
Xc4 x4 vbn vbp vdn sn spb polb sel rd vbf zp4 zn4 vdd 0 lvq_cell

.ic v(xc1.y)=0.5 v(xc2.y)=0.7 v(xc3.y)=1.0 v(xc4.y)=1.4

.tran 1u 20u

.control
run
let first = 0
foreach cell 1 2 3 4
  meas tran zp find i(vp$cell) at=10u
  meas tran zn find i(vn$cell) at=10u
  let z = (zn - zp) * 1e9
  echo "z_na = $&z"
  if first = 0
    let first = z
  end
end
let spread = z / first
echo "z_spread = $&spread"
.endc

.end
