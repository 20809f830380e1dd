capture bench of the tests: planted CMP, latch clock and POLB in two columns
* ============================================================================
* capture_planted.sp  planted flips and clocks for the capture bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

* timing, as in the bench
.param vdd    = 1.8
.param tfast  = 5n
.param tcode  = 20u
.param aon    = 2u
.param arm1   = 2u
.param arm2   = 5u
.param start1 = {aon+arm1}
.param start2 = {aon+arm2}
.param tend   = {start2+5*tcode}

* SEL's level once the row is selected
.param selected = {vdd}

* CMP rises this long into the code of its flip
.param settle = 5u

* code of CMP's flip and CMP's level after it
.param flip1  = 3
.param flip2  = 3
.param risen1 = {vdd}
.param risen2 = {vdd}

* level of CMP in the last half microsecond, after tread
.param late1  = {risen1}
.param late2  = {risen2}

* earlier pulse of CMP, 1 us long
.param first1 = 0
.param first2 = 0
.param pulse1 = 0
.param pulse2 = 0

* latch clock after the flip, 1 us long
.param clock1 = {start1+flip1*tcode+settle+0.5u}
.param clock2 = {start2+flip2*tcode+settle+0.5u}

* Extra clock pulse, its peak, start and time at the peak. The pulse must
* end before the clock after the flip, as PWL times must increase.
.param extra1 = 0
.param extra2 = 0
.param onset1 = {start1+tcode+2u}
.param onset2 = {start2+tcode+2u}
.param width1 = 1u
.param width2 = 1u

* POLB leaves the preset for this level in code 1
.param held1 = {vdd}
.param held2 = {vdd}

* row select
Vsel   sel 0 PWL(0 0 {aon} 0 {aon+tfast} {selected})

* comparator outputs
Vcmp1  cmp1 0 PWL(0 0
+   {start1+first1*tcode+settle} 0 {start1+first1*tcode+settle+tfast} {pulse1}
+   {start1+first1*tcode+settle+1u} {pulse1} {start1+first1*tcode+settle+1u+tfast} 0
+   {start1+flip1*tcode+settle} 0 {start1+flip1*tcode+settle+tfast} {risen1}
+   {tend-0.5u} {risen1} {tend-0.5u+tfast} {late1})
Vcmp2  cmp2 0 PWL(0 0
+   {start2+first2*tcode+settle} 0 {start2+first2*tcode+settle+tfast} {pulse2}
+   {start2+first2*tcode+settle+1u} {pulse2} {start2+first2*tcode+settle+1u+tfast} 0
+   {start2+flip2*tcode+settle} 0 {start2+flip2*tcode+settle+tfast} {risen2}
+   {tend-0.5u} {risen2} {tend-0.5u+tfast} {late2})

* The clock is internal to the learn cell, so the bench reads it as
* xl1.clk and xl2.clk.
Vclock1 xl1.clk 0 PWL(0 0
+   {onset1} 0 {onset1+tfast} {extra1} {onset1+tfast+width1} {extra1}
+   {onset1+2*tfast+width1} 0
+   {clock1} 0 {clock1+tfast} {vdd} {clock1+tfast+1u} {vdd} {clock1+2*tfast+1u} 0)
Vclock2 xl2.clk 0 PWL(0 0
+   {onset2} 0 {onset2+tfast} {extra2} {onset2+tfast+width2} {extra2}
+   {onset2+2*tfast+width2} 0
+   {clock2} 0 {clock2+tfast} {vdd} {clock2+tfast+1u} {vdd} {clock2+2*tfast+1u} 0)

* latched polarities
Vpolb1 polb1 0 PWL(0 {vdd} {start1+tcode} {vdd} {start1+tcode+tfast} {held1})
Vpolb2 polb2 0 PWL(0 {vdd} {start2+tcode} {vdd} {start2+tcode+tfast} {held2})

.csparam half   = {vdd/2}
.csparam tclear = {aon+0.2u}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam tcode  = {tcode}
.csparam tend   = {tend}
.csparam tread  = {tend-1u}

.end
