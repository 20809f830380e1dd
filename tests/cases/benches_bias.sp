bias bench of the tests: planted supply current at the operating point and the end
* ============================================================================
* benches_bias.sp  planted static and final supply current for the bias bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

.param vdd    = 1.8
.param tup    = 10u
.param tmid   = 200u
.param tend   = 4m
.param margin = 0.05
.param tstop  = {tend}

* planted load current at the operating point and from the ramp on
.param static = 1u
.param final  = 1u

* The operating point takes the DC values and the transient the ramps.
Vdd    vdd    0 DC {vdd} PWL(0 0 {tup} {vdd})
Iload  vdd    0 DC {static} PWL(0 0 {tup} {final})

.csparam tmid   = {tmid}
.csparam tend   = {tend}
.csparam margin = {margin}

* The end is read at the last time point, which ngspice 45 finds at a stop
* of 4 ms in steps of 5 us, as in the bench, but not at 40 us in steps of
* 1 us; keep the bench's stop and step.
.tran 5u {tstop}

.end
