* junction study: reverse leakage of drain diffusion per area and per perimeter, gate beyond the rail
.lib sky130.lib.spice ff
.temp 85
.param vdd = 1.98
.option gmin=1e-15 abstol=1e-15
Vdd vdd 0 {vdd}
Vgn 0 gn 0.4
Vgp gp 0 {vdd+0.4}
Vs1 s1 0 0
Vs2 s2 0 0
* n+ in the substrate and p+ in the well, at 1 um2 of area or 10 um of perimeter
Vd1 d1 0 1.0
Xn1 d1 gn s1 0 sky130_fd_pr__nfet_01v8 W=1 L=20 ad=1 pd=0 as=0 ps=0
Vd2 d2 0 1.0
Xn2 d2 gn s2 0 sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0 pd=11 as=0 ps=0
Vd3 d3 0 1.0
Xp3 d3 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=1 pd=0 as=0 ps=0
Vd4 d4 0 1.0
Xp4 d4 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0 pd=11 as=0 ps=0
.control
op
let na = -i(vd1) * 1e12
let np = -i(vd2) * 1e11
let pa = i(vd3) * 1e12
let pp = i(vd4) * 1e11
echo "study n_area_pA_per_um2 $&na n_perimeter_pA_per_um $&np p_area_pA_per_um2 $&pa p_perimeter_pA_per_um $&pp"
.endc
.end
