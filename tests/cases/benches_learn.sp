learn bench of the tests: planted steps of y and POLB in two columns
* ============================================================================
* benches_learn.sp  planted steps and latched polarities for the learn bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

.param vdd    = 1.8
.param y0     = 1.0
.param tidle  = 10u
.param tlatch = 20u
.param tbegin = 30u
.param tend   = 80u
.param tread  = 90u

* planted step of y over the pump, column 1 up and column 2 down
.param step1 = 20m
.param step2 = -20m

* planted POLB at STROBE and at the end of the pump
.param latch1 = 1.8
.param pump1  = 1.8
.param latch2 = 0
.param pump2  = 0

* y is internal to the cell, so the bench reads it as xc1.y and xc2.y
.subckt store ground params: step=0
Vy     y      ground PWL(0 {y0} {tbegin} {y0} {tend} {y0+step})
.ends

Xc1    0 store params: step={step1}
Xc2    0 store params: step={step2}
Vpolb1 polb1  0 PWL(0 {latch1} {tlatch} {latch1} {tend} {pump1})
Vpolb2 polb2  0 PWL(0 {latch2} {tlatch} {latch2} {tend} {pump2})

.csparam half   = {vdd/2}
.csparam tidle  = {tidle}
.csparam tlatch = {tlatch}
.csparam tbegin = {tbegin}
.csparam tend   = {tend}
.csparam tread  = {tread}

.tran 1u 100u

.end
