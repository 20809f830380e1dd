* master_length study: source current at y = 1.0 V from 100 master units of each length, 1 nA
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
.include ../../spice/lvq_sizes.spice
Vdd vdd 0 {vdd}
Vdn vdn 0 {vdd/7}

Irn1 vdd bn1 1n
Xmn1 bn1 bn1 vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L=4 m=100
Vn1 yn1 0 1.0
Xn1 yn1 bn1 vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L=16
Irp1 bp1 0 1n
Xmp1 bp1 bp1 vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L=4 m=100
Vp1 yp1 0 1.0
Xp1 yp1 bp1 vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L=16
Irn2 vdd bn2 1n
Xmn2 bn2 bn2 vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L=8 m=100
Vn2 yn2 0 1.0
Xn2 yn2 bn2 vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L=16
Irp2 bp2 0 1n
Xmp2 bp2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L=8 m=100
Vp2 yp2 0 1.0
Xp2 yp2 bp2 vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L=16
Irn3 vdd bn3 1n
Xmn3 bn3 bn3 vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L=16 m=100
Vn3 yn3 0 1.0
Xn3 yn3 bn3 vdn 0 sky130_fd_pr__nfet_01v8 W={pump_n_w} L=16
Irp3 bp3 0 1n
Xmp3 bp3 bp3 vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L=16 m=100
Vp3 yp3 0 1.0
Xp3 yp3 bp3 vdd vdd sky130_fd_pr__pfet_01v8 W={pump_p_w} L=16
.control
op
let n1 = -i(vn1) * 1e12
let p1 = i(vp1) * 1e12
let g1 = v(bn1) - v(vdn)
echo "study master_l 4 nfet_pA $&n1 pfet_pA $&p1 master_vgs $&g1"
let n2 = -i(vn2) * 1e12
let p2 = i(vp2) * 1e12
let g2 = v(bn2) - v(vdn)
echo "study master_l 8 nfet_pA $&n2 pfet_pA $&p2 master_vgs $&g2"
let n3 = -i(vn3) * 1e12
let p3 = i(vp3) * 1e12
let g3 = v(bn3) - v(vdn)
echo "study master_l 16 nfet_pA $&n3 pfet_pA $&p3 master_vgs $&g3"
.endc
.end
