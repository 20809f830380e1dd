update bench of the tests: planted stored levels of twelve cells
* ============================================================================
* update_planted.sp  planted stored levels for the update bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

* reading times, as in the bench
.param t0     = 100u
.param tcyc   = 1.1m
.param tend   = 4.5m
.param tstart = {t0-1u}
.param tnext1 = {t0+tcyc-1u}
.param tnext2 = {t0+2*tcyc-1u}
.param tread  = {tend-1u}

* end of the transient
.param tstop  = {tend}

* stored levels and the step of every strobe
.param level1 = 0.5
.param level2 = 1.5
.param step   = 5m

* y at tstart, tnext1, tnext2 and tread, cells at level 1
.param hu1_0  = {level1}
.param hu1_1  = {level1}
.param hu1_2  = {level1}
.param hu1_3  = {level1}
.param hd1_0  = {level1}
.param hd1_1  = {level1}
.param hd1_2  = {level1}
.param hd1_3  = {level1}
.param su1_0  = {level1}
.param su1_1  = {level1+step}
.param su1_2  = {level1+step}
.param su1_3  = {level1+step}
.param sd1_0  = {level1}
.param sd1_1  = {level1-step}
.param sd1_2  = {level1-step}
.param sd1_3  = {level1-step}
.param ru1_0  = {level1}
.param ru1_1  = {level1+step}
.param ru1_2  = {level1+2*step}
.param ru1_3  = {level1+3*step}
.param rd1_0  = {level1}
.param rd1_1  = {level1-step}
.param rd1_2  = {level1-2*step}
.param rd1_3  = {level1-3*step}

* y at tstart, tnext1, tnext2 and tread, cells at level 2
.param hu2_0  = {level2}
.param hu2_1  = {level2}
.param hu2_2  = {level2}
.param hu2_3  = {level2}
.param hd2_0  = {level2}
.param hd2_1  = {level2}
.param hd2_2  = {level2}
.param hd2_3  = {level2}
.param su2_0  = {level2}
.param su2_1  = {level2+step}
.param su2_2  = {level2+step}
.param su2_3  = {level2+step}
.param sd2_0  = {level2}
.param sd2_1  = {level2-step}
.param sd2_2  = {level2-step}
.param sd2_3  = {level2-step}
.param ru2_0  = {level2}
.param ru2_1  = {level2+step}
.param ru2_2  = {level2+2*step}
.param ru2_3  = {level2+3*step}
.param rd2_0  = {level2}
.param rd2_1  = {level2-step}
.param rd2_2  = {level2-2*step}
.param rd2_3  = {level2-3*step}

* storage nodes at level 1, read by the bench as x<cell>1.y
Vhu1   xhu1.y 0 PWL(0 {hu1_0} {tstart} {hu1_0} {tnext1} {hu1_1} {tnext2} {hu1_2} {tread} {hu1_3})
Vhd1   xhd1.y 0 PWL(0 {hd1_0} {tstart} {hd1_0} {tnext1} {hd1_1} {tnext2} {hd1_2} {tread} {hd1_3})
Vsu1   xsu1.y 0 PWL(0 {su1_0} {tstart} {su1_0} {tnext1} {su1_1} {tnext2} {su1_2} {tread} {su1_3})
Vsd1   xsd1.y 0 PWL(0 {sd1_0} {tstart} {sd1_0} {tnext1} {sd1_1} {tnext2} {sd1_2} {tread} {sd1_3})
Vru1   xru1.y 0 PWL(0 {ru1_0} {tstart} {ru1_0} {tnext1} {ru1_1} {tnext2} {ru1_2} {tread} {ru1_3})
Vrd1   xrd1.y 0 PWL(0 {rd1_0} {tstart} {rd1_0} {tnext1} {rd1_1} {tnext2} {rd1_2} {tread} {rd1_3})

* storage nodes at level 2, read by the bench as x<cell>2.y
Vhu2   xhu2.y 0 PWL(0 {hu2_0} {tstart} {hu2_0} {tnext1} {hu2_1} {tnext2} {hu2_2} {tread} {hu2_3})
Vhd2   xhd2.y 0 PWL(0 {hd2_0} {tstart} {hd2_0} {tnext1} {hd2_1} {tnext2} {hd2_2} {tread} {hd2_3})
Vsu2   xsu2.y 0 PWL(0 {su2_0} {tstart} {su2_0} {tnext1} {su2_1} {tnext2} {su2_2} {tread} {su2_3})
Vsd2   xsd2.y 0 PWL(0 {sd2_0} {tstart} {sd2_0} {tnext1} {sd2_1} {tnext2} {sd2_2} {tread} {sd2_3})
Vru2   xru2.y 0 PWL(0 {ru2_0} {tstart} {ru2_0} {tnext1} {ru2_1} {tnext2} {ru2_2} {tread} {ru2_3})
Vrd2   xrd2.y 0 PWL(0 {rd2_0} {tstart} {rd2_0} {tnext1} {rd2_1} {tnext2} {rd2_2} {tread} {rd2_3})

.csparam tstart = {tstart}
.csparam tnext1 = {tnext1}
.csparam tnext2 = {tnext2}
.csparam tread  = {tread}

.tran 10u {tstop}

.end
