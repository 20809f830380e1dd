delay bench of the tests: planted trips and decision times of CMP in three columns
* ============================================================================
* benches_delay.sp  planted trips and decision times for the delay bench
* ============================================================================
.option gmin=1e-15 abstol=1e-15

.param vdd   = 1.8
.param code  = 15.625m
.param tedge = 0.1u
.param tpre  = 20u
.param tpost = 40u
.param tgo   = 20u

.param tseg = {tpre+tpost}
.param e1   = {tgo+tpre}
.param e2   = {e1+tseg}
.param e3   = {e2+tseg}
.param e4   = {e3+tseg}
.param e5   = {e4+tseg}
.param e6   = {e5+tseg}
.param tend = {e6+tpost}

* planted trips, as the sweep value at which CMP rises
.param trip1 = -1.23m
.param trip2 = 2.46m
.param trip3 = -2.64m

* planted decision times after the middle of each edge
.param rise2_1  = 3.2u
.param rise5_1  = 2.0u
.param rise10_1 = 1.0u
.param fall2_1  = 4.1u
.param fall5_1  = 2.5u
.param fall10_1 = 1.5u
.param rise2_2  = 5.3u
.param rise5_2  = 3.1u
.param rise10_2 = 1.7u
.param fall2_2  = 6.2u
.param fall5_2  = 3.6u
.param fall10_2 = 2.2u
.param rise2_3  = 7.4u
.param rise5_3  = 4.4u
.param rise10_3 = 2.6u
.param fall2_3  = 8.3u
.param fall5_3  = 4.9u
.param fall10_3 = 3.0u

* CMP held high from 10 us to 10 us past the first window when 1
.param held1 = 0
.param held2 = 0
.param held3 = 0

* ramp of the planted waves
.param tramp = 10n

* code edges of the bench
Vsweep sweep  0 0
Vtrip1 trip1  0 0
Vtrip2 trip2  0 0
Vtrip3 trip3  0 0
Vbelow1 below1 0 -3m
Vbelow2 below2 0 -3m
Vbelow3 below3 0 -3m
Vabove1 above1 0 3m
Vabove2 above2 0 3m
Vabove3 above3 0 3m
Vedge  edge   0 PWL(0 0 1u 0 {1u+tedge} {2m-code}
+   {e1} {2m-code}   {e1+tedge} 2m        {e2-tpre} 2m
+   {e2-tpre+tedge} {code-2m}   {e2} {code-2m}   {e2+tedge} -2m   {e3-tpre} -2m
+   {e3-tpre+tedge} {5m-code}   {e3} {5m-code}   {e3+tedge} 5m    {e4-tpre} 5m
+   {e4-tpre+tedge} {code-5m}   {e4} {code-5m}   {e4+tedge} -5m   {e5-tpre} -5m
+   {e5-tpre+tedge} {10m-code}  {e5} {10m-code}  {e5+tedge} 10m   {e6-tpre} 10m
+   {e6-tpre+tedge} {code-10m}  {e6} {code-10m}  {e6+tedge} -10m)

* Each column's CMP follows the sign of its input less the planted trip,
* so an edge placed without the trip is decided late or not at all.
* Above the trip CMP takes the rise wave and below it the fall wave. Each
* wave changes only at its planted times and holds through the edge that
* hands CMP to the other. At time 0, and so in the DC sweep, the rise
* wave is high and the fall wave low.
.subckt column cmp sweep shift edge ground params: trip=0 rise2=1u rise5=1u
+   rise10=1u fall2=1u fall5=1u fall10=1u held=0
.param m1 = {e1+tedge/2}
.param m2 = {e2+tedge/2}
.param m3 = {e3+tedge/2}
.param m4 = {e4+tedge/2}
.param m5 = {e5+tedge/2}
.param m6 = {e6+tedge/2}
Vrise  rise   ground PWL(0 1 1u 1 {1u+tramp} 0
+   {m1+rise2-tramp/2} 0   {m1+rise2+tramp/2} 1   {e3-tpre/2} 1   {e3-tpre/2+tramp} 0
+   {m3+rise5-tramp/2} 0   {m3+rise5+tramp/2} 1   {e5-tpre/2} 1   {e5-tpre/2+tramp} 0
+   {m5+rise10-tramp/2} 0  {m5+rise10+tramp/2} 1)
Vfall  fall   ground PWL(0 0 {e2-tpre/2} 0 {e2-tpre/2+tramp} 1
+   {m2+fall2-tramp/2} 1   {m2+fall2+tramp/2} 0   {e4-tpre/2} 0   {e4-tpre/2+tramp} 1
+   {m4+fall5-tramp/2} 1   {m4+fall5+tramp/2} 0   {e6-tpre/2} 0   {e6-tpre/2+tramp} 1
+   {m6+fall10-tramp/2} 1  {m6+fall10+tramp/2} 0)
Vheld  hold   ground PWL(0 0 10u 0 {10u+tramp} {held}
+   {m1+tpost+10u} {held}  {m1+tpost+10u+tramp} 0)
Bcmp   cmp    ground V = vdd * max(v(hold),
+   v(sweep) + v(shift) + v(edge) > trip ? v(rise) : v(fall))
.ends

Xcolumn1 cmp1 sweep trip1 edge 0 column params: trip={trip1} rise2={rise2_1}
+   rise5={rise5_1} rise10={rise10_1} fall2={fall2_1} fall5={fall5_1} fall10={fall10_1}
+   held={held1}
Xcolumn2 cmp2 sweep trip2 edge 0 column params: trip={trip2} rise2={rise2_2}
+   rise5={rise5_2} rise10={rise10_2} fall2={fall2_2} fall5={fall5_2} fall10={fall10_2}
+   held={held2}
Xcolumn3 cmp3 sweep trip3 edge 0 column params: trip={trip3} rise2={rise2_3}
+   rise5={rise5_3} rise10={rise10_3} fall2={fall2_3} fall5={fall5_3} fall10={fall10_3}
+   held={held3}

.csparam half = {vdd/2}
.csparam tpost = {tpost}
.csparam tseg = {tseg}
.csparam tedge = {tedge}
.csparam e1 = {e1+tedge/2}
.csparam tend = {tend}

.end
