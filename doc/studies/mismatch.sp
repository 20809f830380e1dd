* mismatch study: spread of the pump source currents at 3.3 pA, 200 samples
.lib sky130.lib.spice tt_mm
.temp 27
.param vdd = 1.8
.option gmin=1e-15 abstol=1e-15
Vdd vdd 0 {vdd}
Vdn vdn 0 {vdd/7}
Irn vdd bn 1n
Xmn bn bn vdn 0 sky130_fd_pr__nfet_01v8 W=0.6 L=8 m=132
Vn y1 0 1.0
Xn y1 bn vdn 0 sky130_fd_pr__nfet_01v8 W=0.6 L=16
Irp bp 0 1n
Xmp bp bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=121
Vp y2 0 1.0
Xp y2 bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=16
.control
* The deck's first draw is taken before setseed, so the seeded draw of
* the first sample comes from a reset.
setseed 1
reset
let count = 200
let down = vector(count)
let up = vector(count)
let k = 0
while k < count
  op
  let down[k] = ln(-i(vn))
  let up[k] = ln(i(vp))
  reset
  let k = k + 1
end
let sdown = sqrt(mean((down - mean(down))^2)) * 100
let sup = sqrt(mean((up - mean(up))^2)) * 100
let sboth = sqrt(mean((up - down - mean(up - down))^2)) * 100
echo "study samples 200 down_sigma_pct $&sdown up_sigma_pct $&sup up_over_down_sigma_pct $&sboth"
.endc
.end
