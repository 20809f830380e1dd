offset bench of the tests: planted trips of CMP on the ramp of x
* ============================================================================
* benches_offset.sp  planted comparator trips for the offset bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

.param vdd    = 1.8
.param span   = 20m
.param tedge  = 1u
.param tset   = 200u
.param tramp  = 400u
.param tlevel = 1m

* planted offsets, and whether CMP trips in each level's window
.param offset1  = 1m
.param offset2  = -2m
.param offset3  = 0.5m
.param tripped1 = 1
.param tripped2 = 1
.param tripped3 = 1

.param t2 = {tlevel}
.param t3 = {2*tlevel}
.param r1 = {tset}
.param r2 = {t2+tset}
.param r3 = {t3+tset}

* times at which x stands at y plus the planted offset
.param k1 = {r1+(offset1+span)/(2*span)*tramp}
.param k2 = {r2+(offset2+span)/(2*span)*tramp}
.param k3 = {r3+(offset3+span)/(2*span)*tramp}

* ramp of x about y at 0.5, 1.0 and 1.5 V
Vx     x      0 PWL(0 {0.5-span} {r1} {0.5-span} {r1+tramp} {0.5+span}
+                    {t2} {1.0-span} {r2} {1.0-span} {r2+tramp} {1.0+span}
+                    {t3} {1.5-span} {r3} {1.5-span} {r3+tramp} {1.5+span})

* CMP rises at each trip and falls at the start of the next level, as
* the bench's ARM resets it
Vcmp   cmp    0 PWL(0 0 {k1-tedge/2} 0 {k1+tedge/2} {tripped1*vdd}
+                    {t2} {tripped1*vdd} {t2+tedge} 0 {k2-tedge/2} 0 {k2+tedge/2} {tripped2*vdd}
+                    {t3} {tripped2*vdd} {t3+tedge} 0 {k3-tedge/2} 0 {k3+tedge/2} {tripped3*vdd})

.csparam half = {vdd/2}
.csparam r1   = {r1}
.csparam r2   = {r2}
.csparam r3   = {r3}
.csparam t2   = {t2}
.csparam t3   = {t3}

.tran 1u {3*tlevel}

.end
