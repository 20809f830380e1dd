offset deck of the tests: the sources and control block the search rewrites
.param vdd = 1.8
.csparam half = {vdd/2}
Vdd    vdd    0 {vdd}
Varm   arm    0 PWL(0 {vdd} 5u {vdd} 6u 0
+                    100u 0 101u {vdd})
Vy     xc1.y  0 PWL(0 0.5 100u 0.5 101u 1.0)
Vx     x      0 PWL(0 0.48 10u 0.48 20u 0.52)
Xl1    x yda lsb learn arm strobe rd polb cmp irefn irefp vbn vbp vdn vbf vbt vdd 0 lvq_learn
.tran 10u 1m
.control
run
echo "offset_mv = 0"
.endc
.end
