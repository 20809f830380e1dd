* pump_width study: current of a 16 um pump source at y = 1.4 V over y = 0.6 V, by width
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
Vdd vdd 0 {vdd}
Vdn vdn 0 {vdd/7}

* sources at one width, each pair biased from 300 master units by 1 nA
.subckt pair nlo nhi plo phi vdd vdn w=1
Irn vdd bn 1n
Xmn bn bn vdn 0 sky130_fd_pr__nfet_01v8 W={w} L=16 m=300
Xn1 nlo bn vdn 0 sky130_fd_pr__nfet_01v8 W={w} L=16
Xn2 nhi bn vdn 0 sky130_fd_pr__nfet_01v8 W={w} L=16
Irp bp 0 1n
Xmp bp bp vdd vdd sky130_fd_pr__pfet_01v8 W={w} L=16 m=300
Xp1 plo bp vdd vdd sky130_fd_pr__pfet_01v8 W={w} L=16
Xp2 phi bp vdd vdd sky130_fd_pr__pfet_01v8 W={w} L=16
.ends

Va1 na1 0 0.6
Vb1 nb1 0 1.4
Vc1 pa1 0 0.6
Vd1 pb1 0 1.4
Xw1 na1 nb1 pa1 pb1 vdd vdn pair w=0.42
Va2 na2 0 0.6
Vb2 nb2 0 1.4
Vc2 pa2 0 0.6
Vd2 pb2 0 1.4
Xw2 na2 nb2 pa2 pb2 vdd vdn pair w=0.5
Va3 na3 0 0.6
Vb3 nb3 0 1.4
Vc3 pa3 0 0.6
Vd3 pb3 0 1.4
Xw3 na3 nb3 pa3 pb3 vdd vdn pair w=0.6
Va4 na4 0 0.6
Vb4 nb4 0 1.4
Vc4 pa4 0 0.6
Vd4 pb4 0 1.4
Xw4 na4 nb4 pa4 pb4 vdd vdn pair w=0.7
Va5 na5 0 0.6
Vb5 nb5 0 1.4
Vc5 pa5 0 0.6
Vd5 pb5 0 1.4
Xw5 na5 nb5 pa5 pb5 vdd vdn pair w=1
Va6 na6 0 0.6
Vb6 nb6 0 1.4
Vc6 pa6 0 0.6
Vd6 pb6 0 1.4
Xw6 na6 nb6 pa6 pb6 vdd vdn pair w=2
.control
op
let n1 = i(vb1) / i(va1)
let p1 = i(vd1) / i(vc1)
echo "study width 0.42 nfet_ratio $&n1 pfet_ratio $&p1"
let n2 = i(vb2) / i(va2)
let p2 = i(vd2) / i(vc2)
echo "study width 0.5 nfet_ratio $&n2 pfet_ratio $&p2"
let n3 = i(vb3) / i(va3)
let p3 = i(vd3) / i(vc3)
echo "study width 0.6 nfet_ratio $&n3 pfet_ratio $&p3"
let n4 = i(vb4) / i(va4)
let p4 = i(vd4) / i(vc4)
echo "study width 0.7 nfet_ratio $&n4 pfet_ratio $&p4"
let n5 = i(vb5) / i(va5)
let p5 = i(vd5) / i(vc5)
echo "study width 1 nfet_ratio $&n5 pfet_ratio $&p5"
let n6 = i(vb6) / i(va6)
let p6 = i(vd6) / i(vc6)
echo "study width 2 nfet_ratio $&n6 pfet_ratio $&p6"
.endc
.end
