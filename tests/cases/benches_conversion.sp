conversion bench of the tests: planted trips, comparator outputs and captured bits
* ============================================================================
* benches_conversion.sp  planted trips and captured bits for the conversion bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

.param vdd    = 1.8
.param tcode  = 1u
.param start  = 10u
.param stop   = {start+68*tcode}
.param trest  = 90u
.param tpumped = 140u
.param tend   = 150u

* stored levels, as in the bench
.param y1 = 0.497
.param y2 = 0.5
.param y3 = 0.515625
.param y4 = 1.0
.param y5 = 1.484375
.param y6 = 1.5

* planted trips
.param trip1 = 0.05m
.param trip2 = -0.15m
.param trip3 = 0.55m
.param trip4 = -0.05m
.param trip5 = 0.05m
.param trip6 = -0.05m

* code in which CMP rises, and CMP high from the start
.param capture1 = 2
.param capture2 = 3
.param capture3 = 4
.param capture4 = 35
.param capture5 = 66
.param capture6 = 67
.param early1 = 0
.param early2 = 0
.param early3 = 0
.param early4 = 0
.param early5 = 0
.param early6 = 0

* time from CMP's rise to the change of POLB
.param lag1 = 0
.param lag2 = 0
.param lag3 = 0
.param lag4 = 0
.param lag5 = 0
.param lag6 = 0

* captured POLB, and its value at the end of the staircase, after the
* return to rest and at the end of the pump strobe
.param polb1 = 0
.param polb2 = 1.8
.param polb3 = 0
.param polb4 = 1.8
.param polb5 = 0
.param polb6 = 1.8
.param held1 = {polb1}
.param held2 = {polb2}
.param held3 = {polb3}
.param held4 = {polb4}
.param held5 = {polb5}
.param held6 = {polb6}
.param rested1 = {polb1}
.param rested2 = {polb2}
.param rested3 = {polb3}
.param rested4 = {polb4}
.param rested5 = {polb5}
.param rested6 = {polb6}
.param pumped1 = {polb1}
.param pumped2 = {polb2}
.param pumped3 = {polb3}
.param pumped4 = {polb4}
.param pumped5 = {polb5}
.param pumped6 = {polb6}

* mode, offset and bracket sources that the control block sets
Vdcmode  dcmode  0 1
Voffset1 offset1 0 0
Voffset2 offset2 0 0
Voffset3 offset3 0 0
Voffset4 offset4 0 0
Voffset5 offset5 0 0
Voffset6 offset6 0 0
Vbelow1  below1  0 -2.5m
Vbelow2  below2  0 -2.5m
Vbelow3  below3  0 -2.5m
Vbelow4  below4  0 -2.5m
Vbelow5  below5  0 -2.5m
Vbelow6  below6  0 -2.5m
Vabove1  above1  0 2.5m
Vabove2  above2  0 2.5m
Vabove3  above3  0 2.5m
Vabove4  above4  0 2.5m
Vabove5  above5  0 2.5m
Vabove6  above6  0 2.5m

* CMP steps at the trip in the operating points. In the transient it rises
* in its code or is high throughout, and POLB leaves the preset at the
* capture, or at the last code for a capture after it, or a lag after it.
.subckt column cmp polb offset dcmode
+ params: trip=0 capture=0 early=0 lag=0 held=0 rested=0 pumped=0
Vwave  wave 0 PWL(0 {early*vdd} {start+capture*tcode+0.3u} {early*vdd}
+                 {start+capture*tcode+0.31u} {vdd})
Bcmp   cmp  0 V = v(dcmode)*{vdd}*u(v(offset)-{trip}) + (1-v(dcmode))*v(wave)
Vpolb  polb 0 PWL(0 {vdd} {start+min(capture,67)*tcode+0.3u+lag} {vdd}
+                 {start+min(capture,67)*tcode+0.31u+lag} {held} {stop+1u} {held}
+                 {stop+1.01u} {rested} {trest+1u} {rested} {trest+1.01u} {pumped})
.ends

X1 cmp1 polb1 offset1 dcmode column params: trip={trip1} capture={capture1} early={early1}
+  lag={lag1} held={held1} rested={rested1} pumped={pumped1}
X2 cmp2 polb2 offset2 dcmode column params: trip={trip2} capture={capture2} early={early2}
+  lag={lag2} held={held2} rested={rested2} pumped={pumped2}
X3 cmp3 polb3 offset3 dcmode column params: trip={trip3} capture={capture3} early={early3}
+  lag={lag3} held={held3} rested={rested3} pumped={pumped3}
X4 cmp4 polb4 offset4 dcmode column params: trip={trip4} capture={capture4} early={early4}
+  lag={lag4} held={held4} rested={rested4} pumped={pumped4}
X5 cmp5 polb5 offset5 dcmode column params: trip={trip5} capture={capture5} early={early5}
+  lag={lag5} held={held5} rested={rested5} pumped={pumped5}
X6 cmp6 polb6 offset6 dcmode column params: trip={trip6} capture={capture6} early={early6}
+  lag={lag6} held={held6} rested={rested6} pumped={pumped6}

.csparam half    = {vdd/2}
.csparam low     = {0.2*vdd}
.csparam high    = {0.8*vdd}
.csparam code0   = 0.46875
.csparam code    = 15.625m
.csparam tcode   = {tcode}
.csparam tfirst  = {start}
.csparam tlast   = {stop}
.csparam trest   = {trest}
.csparam tpumped = {tpumped}
.csparam tend    = {tend}
.csparam y1      = {y1}
.csparam y2      = {y2}
.csparam y3      = {y3}
.csparam y4      = {y4}
.csparam y5      = {y5}
.csparam y6      = {y6}

.end
