lvq conversion bench: one refresh conversion of six columns at and beside codes
* ============================================================================
* conversion.sp  refresh conversion of forced stored levels
* ============================================================================

.param vdd    = 1.8
.param iref   = 1n
.param vz     = 0.3
.param rest   = 0.453125
.param code0  = 0.46875
.param code   = 15.625m
.param tedge  = 1u
.param tstep  = 5n
.param tcode  = 20u

* The code edges take 5 ns, as from a logic buffer. With edges of 2 us,
* or of 5 ns at the default trtol, ngspice flipped the flag or a pair of
* the latch of a column at an edge of LSB, with no clock and no change of
* CMP, at tt and sf (design review D14).
.param aon    = 10u
.param tarm   = 5u
.param tset   = 100u
.param tgap   = 20u
.param tpump  = 300u

* stored levels
* Five cells sit on the codes at both ends of the range and in its middle,
* and one sits 3 mV below code 2, where the comparator must decide within
* that code. LSB rests at the other level than the bit each column
* captures, high in columns 1, 2, 4 and 6 and low in 3 and 5, so that a
* captured bit that the rest level overwrites shows.
.param y1 = 0.497
.param y2 = 0.5
.param y3 = 0.515625
.param y4 = 1.0
.param y5 = 1.484375
.param y6 = 1.5

* cycle: ARM, settle, 68 codes, rest, pump strobe
* The strobe lasts 300 us, not the 1 ms of the learn bench, to save run
* time. CMP falls within 200 us of YDA's return to rest at ss_cold, so a
* change of POLB on that fall still lands inside the strobe.
.param start = {aon+tarm+tedge+tset}
.param stop  = {start+68*tcode}
.param pon   = {stop+tstep+tgap}
.param poff  = {pon+tpump}
.param tend  = {poff+tedge+10u}

* supplies and references, one pair for each column
Vdd      vdd     0 {vdd}
Irefn1   vdd     irefn1 {iref}
Irefp1   irefp1  0      {iref}
Irefn2   vdd     irefn2 {iref}
Irefp2   irefp2  0      {iref}
Irefn3   vdd     irefn3 {iref}
Irefp3   irefp3  0      {iref}
Irefn4   vdd     irefn4 {iref}
Irefp4   irefp4  0      {iref}
Irefn5   vdd     irefn5 {iref}
Irefp5   irefp5  0      {iref}
Irefn6   vdd     irefn6 {iref}
Irefp6   irefp6  0      {iref}
Vzp      zp      0 {vz}
Vzn      zn      0 {vz}

* column controls, refresh mode
* ARM is low at the start, because the trip search runs at time zero and
* ARM holds RD and the replica output down, so that CMP could not rise.
Vlearn   learn   0 0
Vstb     strobe  0 0
Varm     arm     0 PWL(0 0 {aon} 0 {aon+tedge} {vdd} {aon+tarm} {vdd} {aon+tarm+tedge} 0)

* row controls, cell selected throughout
Vsel     sel     0 {vdd}
Vsn      sn      0 PWL(0 0 {pon} 0 {pon+tedge} {vdd} {poff} {vdd} {poff+tedge} 0)
Vspb     spb     0 PWL(0 {vdd} {pon} {vdd} {pon+tedge} 0 {poff} 0 {poff+tedge} {vdd})

* staircase and LSB, at rest high and at rest low
* begin of the output of benches/staircase.tcl, which writes these lines
Vstair   stair   0 PWL(0 {rest} {start} {rest}
+   {start+0*tcode+tstep}    0.468750 {start+1*tcode}    0.468750
+   {start+1*tcode+tstep}    0.484375 {start+2*tcode}    0.484375
+   {start+2*tcode+tstep}    0.500000 {start+3*tcode}    0.500000
+   {start+3*tcode+tstep}    0.515625 {start+4*tcode}    0.515625
+   {start+4*tcode+tstep}    0.531250 {start+5*tcode}    0.531250
+   {start+5*tcode+tstep}    0.546875 {start+6*tcode}    0.546875
+   {start+6*tcode+tstep}    0.562500 {start+7*tcode}    0.562500
+   {start+7*tcode+tstep}    0.578125 {start+8*tcode}    0.578125
+   {start+8*tcode+tstep}    0.593750 {start+9*tcode}    0.593750
+   {start+9*tcode+tstep}    0.609375 {start+10*tcode}   0.609375
+   {start+10*tcode+tstep}   0.625000 {start+11*tcode}   0.625000
+   {start+11*tcode+tstep}   0.640625 {start+12*tcode}   0.640625
+   {start+12*tcode+tstep}   0.656250 {start+13*tcode}   0.656250
+   {start+13*tcode+tstep}   0.671875 {start+14*tcode}   0.671875
+   {start+14*tcode+tstep}   0.687500 {start+15*tcode}   0.687500
+   {start+15*tcode+tstep}   0.703125 {start+16*tcode}   0.703125
+   {start+16*tcode+tstep}   0.718750 {start+17*tcode}   0.718750
+   {start+17*tcode+tstep}   0.734375 {start+18*tcode}   0.734375
+   {start+18*tcode+tstep}   0.750000 {start+19*tcode}   0.750000
+   {start+19*tcode+tstep}   0.765625 {start+20*tcode}   0.765625
+   {start+20*tcode+tstep}   0.781250 {start+21*tcode}   0.781250
+   {start+21*tcode+tstep}   0.796875 {start+22*tcode}   0.796875
+   {start+22*tcode+tstep}   0.812500 {start+23*tcode}   0.812500
+   {start+23*tcode+tstep}   0.828125 {start+24*tcode}   0.828125
+   {start+24*tcode+tstep}   0.843750 {start+25*tcode}   0.843750
+   {start+25*tcode+tstep}   0.859375 {start+26*tcode}   0.859375
+   {start+26*tcode+tstep}   0.875000 {start+27*tcode}   0.875000
+   {start+27*tcode+tstep}   0.890625 {start+28*tcode}   0.890625
+   {start+28*tcode+tstep}   0.906250 {start+29*tcode}   0.906250
+   {start+29*tcode+tstep}   0.921875 {start+30*tcode}   0.921875
+   {start+30*tcode+tstep}   0.937500 {start+31*tcode}   0.937500
+   {start+31*tcode+tstep}   0.953125 {start+32*tcode}   0.953125
+   {start+32*tcode+tstep}   0.968750 {start+33*tcode}   0.968750
+   {start+33*tcode+tstep}   0.984375 {start+34*tcode}   0.984375
+   {start+34*tcode+tstep}   1.000000 {start+35*tcode}   1.000000
+   {start+35*tcode+tstep}   1.015625 {start+36*tcode}   1.015625
+   {start+36*tcode+tstep}   1.031250 {start+37*tcode}   1.031250
+   {start+37*tcode+tstep}   1.046875 {start+38*tcode}   1.046875
+   {start+38*tcode+tstep}   1.062500 {start+39*tcode}   1.062500
+   {start+39*tcode+tstep}   1.078125 {start+40*tcode}   1.078125
+   {start+40*tcode+tstep}   1.093750 {start+41*tcode}   1.093750
+   {start+41*tcode+tstep}   1.109375 {start+42*tcode}   1.109375
+   {start+42*tcode+tstep}   1.125000 {start+43*tcode}   1.125000
+   {start+43*tcode+tstep}   1.140625 {start+44*tcode}   1.140625
+   {start+44*tcode+tstep}   1.156250 {start+45*tcode}   1.156250
+   {start+45*tcode+tstep}   1.171875 {start+46*tcode}   1.171875
+   {start+46*tcode+tstep}   1.187500 {start+47*tcode}   1.187500
+   {start+47*tcode+tstep}   1.203125 {start+48*tcode}   1.203125
+   {start+48*tcode+tstep}   1.218750 {start+49*tcode}   1.218750
+   {start+49*tcode+tstep}   1.234375 {start+50*tcode}   1.234375
+   {start+50*tcode+tstep}   1.250000 {start+51*tcode}   1.250000
+   {start+51*tcode+tstep}   1.265625 {start+52*tcode}   1.265625
+   {start+52*tcode+tstep}   1.281250 {start+53*tcode}   1.281250
+   {start+53*tcode+tstep}   1.296875 {start+54*tcode}   1.296875
+   {start+54*tcode+tstep}   1.312500 {start+55*tcode}   1.312500
+   {start+55*tcode+tstep}   1.328125 {start+56*tcode}   1.328125
+   {start+56*tcode+tstep}   1.343750 {start+57*tcode}   1.343750
+   {start+57*tcode+tstep}   1.359375 {start+58*tcode}   1.359375
+   {start+58*tcode+tstep}   1.375000 {start+59*tcode}   1.375000
+   {start+59*tcode+tstep}   1.390625 {start+60*tcode}   1.390625
+   {start+60*tcode+tstep}   1.406250 {start+61*tcode}   1.406250
+   {start+61*tcode+tstep}   1.421875 {start+62*tcode}   1.421875
+   {start+62*tcode+tstep}   1.437500 {start+63*tcode}   1.437500
+   {start+63*tcode+tstep}   1.453125 {start+64*tcode}   1.453125
+   {start+64*tcode+tstep}   1.468750 {start+65*tcode}   1.468750
+   {start+65*tcode+tstep}   1.484375 {start+66*tcode}   1.484375
+   {start+66*tcode+tstep}   1.500000 {start+67*tcode}   1.500000
+   {start+67*tcode+tstep}   1.515625 {start+68*tcode}   1.515625
+   {start+68*tcode+tstep}   {rest})
Vlsbhigh lsbhigh 0 PWL(0 {vdd} {start} {vdd}
+   {start+0*tcode+tstep}    0        {start+1*tcode}    0
+   {start+1*tcode+tstep}    {vdd}    {start+2*tcode}    {vdd}
+   {start+2*tcode+tstep}    0        {start+3*tcode}    0
+   {start+3*tcode+tstep}    {vdd}    {start+4*tcode}    {vdd}
+   {start+4*tcode+tstep}    0        {start+5*tcode}    0
+   {start+5*tcode+tstep}    {vdd}    {start+6*tcode}    {vdd}
+   {start+6*tcode+tstep}    0        {start+7*tcode}    0
+   {start+7*tcode+tstep}    {vdd}    {start+8*tcode}    {vdd}
+   {start+8*tcode+tstep}    0        {start+9*tcode}    0
+   {start+9*tcode+tstep}    {vdd}    {start+10*tcode}   {vdd}
+   {start+10*tcode+tstep}   0        {start+11*tcode}   0
+   {start+11*tcode+tstep}   {vdd}    {start+12*tcode}   {vdd}
+   {start+12*tcode+tstep}   0        {start+13*tcode}   0
+   {start+13*tcode+tstep}   {vdd}    {start+14*tcode}   {vdd}
+   {start+14*tcode+tstep}   0        {start+15*tcode}   0
+   {start+15*tcode+tstep}   {vdd}    {start+16*tcode}   {vdd}
+   {start+16*tcode+tstep}   0        {start+17*tcode}   0
+   {start+17*tcode+tstep}   {vdd}    {start+18*tcode}   {vdd}
+   {start+18*tcode+tstep}   0        {start+19*tcode}   0
+   {start+19*tcode+tstep}   {vdd}    {start+20*tcode}   {vdd}
+   {start+20*tcode+tstep}   0        {start+21*tcode}   0
+   {start+21*tcode+tstep}   {vdd}    {start+22*tcode}   {vdd}
+   {start+22*tcode+tstep}   0        {start+23*tcode}   0
+   {start+23*tcode+tstep}   {vdd}    {start+24*tcode}   {vdd}
+   {start+24*tcode+tstep}   0        {start+25*tcode}   0
+   {start+25*tcode+tstep}   {vdd}    {start+26*tcode}   {vdd}
+   {start+26*tcode+tstep}   0        {start+27*tcode}   0
+   {start+27*tcode+tstep}   {vdd}    {start+28*tcode}   {vdd}
+   {start+28*tcode+tstep}   0        {start+29*tcode}   0
+   {start+29*tcode+tstep}   {vdd}    {start+30*tcode}   {vdd}
+   {start+30*tcode+tstep}   0        {start+31*tcode}   0
+   {start+31*tcode+tstep}   {vdd}    {start+32*tcode}   {vdd}
+   {start+32*tcode+tstep}   0        {start+33*tcode}   0
+   {start+33*tcode+tstep}   {vdd}    {start+34*tcode}   {vdd}
+   {start+34*tcode+tstep}   0        {start+35*tcode}   0
+   {start+35*tcode+tstep}   {vdd}    {start+36*tcode}   {vdd}
+   {start+36*tcode+tstep}   0        {start+37*tcode}   0
+   {start+37*tcode+tstep}   {vdd}    {start+38*tcode}   {vdd}
+   {start+38*tcode+tstep}   0        {start+39*tcode}   0
+   {start+39*tcode+tstep}   {vdd}    {start+40*tcode}   {vdd}
+   {start+40*tcode+tstep}   0        {start+41*tcode}   0
+   {start+41*tcode+tstep}   {vdd}    {start+42*tcode}   {vdd}
+   {start+42*tcode+tstep}   0        {start+43*tcode}   0
+   {start+43*tcode+tstep}   {vdd}    {start+44*tcode}   {vdd}
+   {start+44*tcode+tstep}   0        {start+45*tcode}   0
+   {start+45*tcode+tstep}   {vdd}    {start+46*tcode}   {vdd}
+   {start+46*tcode+tstep}   0        {start+47*tcode}   0
+   {start+47*tcode+tstep}   {vdd}    {start+48*tcode}   {vdd}
+   {start+48*tcode+tstep}   0        {start+49*tcode}   0
+   {start+49*tcode+tstep}   {vdd}    {start+50*tcode}   {vdd}
+   {start+50*tcode+tstep}   0        {start+51*tcode}   0
+   {start+51*tcode+tstep}   {vdd}    {start+52*tcode}   {vdd}
+   {start+52*tcode+tstep}   0        {start+53*tcode}   0
+   {start+53*tcode+tstep}   {vdd}    {start+54*tcode}   {vdd}
+   {start+54*tcode+tstep}   0        {start+55*tcode}   0
+   {start+55*tcode+tstep}   {vdd}    {start+56*tcode}   {vdd}
+   {start+56*tcode+tstep}   0        {start+57*tcode}   0
+   {start+57*tcode+tstep}   {vdd}    {start+58*tcode}   {vdd}
+   {start+58*tcode+tstep}   0        {start+59*tcode}   0
+   {start+59*tcode+tstep}   {vdd}    {start+60*tcode}   {vdd}
+   {start+60*tcode+tstep}   0        {start+61*tcode}   0
+   {start+61*tcode+tstep}   {vdd}    {start+62*tcode}   {vdd}
+   {start+62*tcode+tstep}   0        {start+63*tcode}   0
+   {start+63*tcode+tstep}   {vdd}    {start+64*tcode}   {vdd}
+   {start+64*tcode+tstep}   0        {start+65*tcode}   0
+   {start+65*tcode+tstep}   {vdd}    {start+66*tcode}   {vdd}
+   {start+66*tcode+tstep}   0        {start+67*tcode}   0
+   {start+67*tcode+tstep}   {vdd}    {start+68*tcode}   {vdd}
+   {start+68*tcode+tstep}   {vdd})
Vlsblow  lsblow  0 PWL(0 0 {start} 0
+   {start+0*tcode+tstep}    0        {start+1*tcode}    0
+   {start+1*tcode+tstep}    {vdd}    {start+2*tcode}    {vdd}
+   {start+2*tcode+tstep}    0        {start+3*tcode}    0
+   {start+3*tcode+tstep}    {vdd}    {start+4*tcode}    {vdd}
+   {start+4*tcode+tstep}    0        {start+5*tcode}    0
+   {start+5*tcode+tstep}    {vdd}    {start+6*tcode}    {vdd}
+   {start+6*tcode+tstep}    0        {start+7*tcode}    0
+   {start+7*tcode+tstep}    {vdd}    {start+8*tcode}    {vdd}
+   {start+8*tcode+tstep}    0        {start+9*tcode}    0
+   {start+9*tcode+tstep}    {vdd}    {start+10*tcode}   {vdd}
+   {start+10*tcode+tstep}   0        {start+11*tcode}   0
+   {start+11*tcode+tstep}   {vdd}    {start+12*tcode}   {vdd}
+   {start+12*tcode+tstep}   0        {start+13*tcode}   0
+   {start+13*tcode+tstep}   {vdd}    {start+14*tcode}   {vdd}
+   {start+14*tcode+tstep}   0        {start+15*tcode}   0
+   {start+15*tcode+tstep}   {vdd}    {start+16*tcode}   {vdd}
+   {start+16*tcode+tstep}   0        {start+17*tcode}   0
+   {start+17*tcode+tstep}   {vdd}    {start+18*tcode}   {vdd}
+   {start+18*tcode+tstep}   0        {start+19*tcode}   0
+   {start+19*tcode+tstep}   {vdd}    {start+20*tcode}   {vdd}
+   {start+20*tcode+tstep}   0        {start+21*tcode}   0
+   {start+21*tcode+tstep}   {vdd}    {start+22*tcode}   {vdd}
+   {start+22*tcode+tstep}   0        {start+23*tcode}   0
+   {start+23*tcode+tstep}   {vdd}    {start+24*tcode}   {vdd}
+   {start+24*tcode+tstep}   0        {start+25*tcode}   0
+   {start+25*tcode+tstep}   {vdd}    {start+26*tcode}   {vdd}
+   {start+26*tcode+tstep}   0        {start+27*tcode}   0
+   {start+27*tcode+tstep}   {vdd}    {start+28*tcode}   {vdd}
+   {start+28*tcode+tstep}   0        {start+29*tcode}   0
+   {start+29*tcode+tstep}   {vdd}    {start+30*tcode}   {vdd}
+   {start+30*tcode+tstep}   0        {start+31*tcode}   0
+   {start+31*tcode+tstep}   {vdd}    {start+32*tcode}   {vdd}
+   {start+32*tcode+tstep}   0        {start+33*tcode}   0
+   {start+33*tcode+tstep}   {vdd}    {start+34*tcode}   {vdd}
+   {start+34*tcode+tstep}   0        {start+35*tcode}   0
+   {start+35*tcode+tstep}   {vdd}    {start+36*tcode}   {vdd}
+   {start+36*tcode+tstep}   0        {start+37*tcode}   0
+   {start+37*tcode+tstep}   {vdd}    {start+38*tcode}   {vdd}
+   {start+38*tcode+tstep}   0        {start+39*tcode}   0
+   {start+39*tcode+tstep}   {vdd}    {start+40*tcode}   {vdd}
+   {start+40*tcode+tstep}   0        {start+41*tcode}   0
+   {start+41*tcode+tstep}   {vdd}    {start+42*tcode}   {vdd}
+   {start+42*tcode+tstep}   0        {start+43*tcode}   0
+   {start+43*tcode+tstep}   {vdd}    {start+44*tcode}   {vdd}
+   {start+44*tcode+tstep}   0        {start+45*tcode}   0
+   {start+45*tcode+tstep}   {vdd}    {start+46*tcode}   {vdd}
+   {start+46*tcode+tstep}   0        {start+47*tcode}   0
+   {start+47*tcode+tstep}   {vdd}    {start+48*tcode}   {vdd}
+   {start+48*tcode+tstep}   0        {start+49*tcode}   0
+   {start+49*tcode+tstep}   {vdd}    {start+50*tcode}   {vdd}
+   {start+50*tcode+tstep}   0        {start+51*tcode}   0
+   {start+51*tcode+tstep}   {vdd}    {start+52*tcode}   {vdd}
+   {start+52*tcode+tstep}   0        {start+53*tcode}   0
+   {start+53*tcode+tstep}   {vdd}    {start+54*tcode}   {vdd}
+   {start+54*tcode+tstep}   0        {start+55*tcode}   0
+   {start+55*tcode+tstep}   {vdd}    {start+56*tcode}   {vdd}
+   {start+56*tcode+tstep}   0        {start+57*tcode}   0
+   {start+57*tcode+tstep}   {vdd}    {start+58*tcode}   {vdd}
+   {start+58*tcode+tstep}   0        {start+59*tcode}   0
+   {start+59*tcode+tstep}   {vdd}    {start+60*tcode}   {vdd}
+   {start+60*tcode+tstep}   0        {start+61*tcode}   0
+   {start+61*tcode+tstep}   {vdd}    {start+62*tcode}   {vdd}
+   {start+62*tcode+tstep}   0        {start+63*tcode}   0
+   {start+63*tcode+tstep}   {vdd}    {start+64*tcode}   {vdd}
+   {start+64*tcode+tstep}   0        {start+65*tcode}   0
+   {start+65*tcode+tstep}   {vdd}    {start+66*tcode}   {vdd}
+   {start+66*tcode+tstep}   0        {start+67*tcode}   0
+   {start+67*tcode+tstep}   {vdd}    {start+68*tcode}   {vdd}
+   {start+68*tcode+tstep}   0)
* end of the output of benches/staircase.tcl

* reference of each column
* With Vdcmode at 1, as in the trip search, each column's YDA stands at its
* own y plus its offset. The transient sets Vdcmode to 0, so that every
* column sees the shared staircase.
Vdcmode  dcmode  0 1
Byda1    yda1    0 V = v(stair) + v(dcmode)*({y1-rest} + v(offset1))
Byda2    yda2    0 V = v(stair) + v(dcmode)*({y2-rest} + v(offset2))
Byda3    yda3    0 V = v(stair) + v(dcmode)*({y3-rest} + v(offset3))
Byda4    yda4    0 V = v(stair) + v(dcmode)*({y4-rest} + v(offset4))
Byda5    yda5    0 V = v(stair) + v(dcmode)*({y5-rest} + v(offset5))
Byda6    yda6    0 V = v(stair) + v(dcmode)*({y6-rest} + v(offset6))

* offset of each column's reference from y, and the trip's bracket
* The bracket sources drive nothing. The control block keeps each
* column's bracket in their values, since vectors do not outlive the plot
* of an operating point.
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

* stored levels, forced
Vy1      xc1.y   0 {y1}
Vy2      xc2.y   0 {y2}
Vy3      xc3.y   0 {y3}
Vy4      xc4.y   0 {y4}
Vy5      xc5.y   0 {y5}
Vy6      xc6.y   0 {y6}

* In refresh the column's X follows the cell's input; the distance stage
* needs it inside its range.
Vx1      x1      0 {y1}
Vx2      x2      0 {y2}
Vx3      x3      0 {y3}
Vx4      x4      0 {y4}
Vx5      x5      0 {y5}
Vx6      x6      0 {y6}

* devices under test
Xl1    x1 yda1 lsbhigh learn arm strobe rd1 polb1 cmp1 irefn1 irefp1 vbn1 vbp1 vdn1 vbf1 vbt1 vdd 0 lvq_learn
Xc1    x1 vbn1 vbp1 vdn1 sn spb polb1 sel rd1 vbf1 vbt1 zp zn vdd 0 lvq_cell
Xl2    x2 yda2 lsbhigh learn arm strobe rd2 polb2 cmp2 irefn2 irefp2 vbn2 vbp2 vdn2 vbf2 vbt2 vdd 0 lvq_learn
Xc2    x2 vbn2 vbp2 vdn2 sn spb polb2 sel rd2 vbf2 vbt2 zp zn vdd 0 lvq_cell
Xl3    x3 yda3 lsblow  learn arm strobe rd3 polb3 cmp3 irefn3 irefp3 vbn3 vbp3 vdn3 vbf3 vbt3 vdd 0 lvq_learn
Xc3    x3 vbn3 vbp3 vdn3 sn spb polb3 sel rd3 vbf3 vbt3 zp zn vdd 0 lvq_cell
Xl4    x4 yda4 lsbhigh learn arm strobe rd4 polb4 cmp4 irefn4 irefp4 vbn4 vbp4 vdn4 vbf4 vbt4 vdd 0 lvq_learn
Xc4    x4 vbn4 vbp4 vdn4 sn spb polb4 sel rd4 vbf4 vbt4 zp zn vdd 0 lvq_cell
Xl5    x5 yda5 lsblow  learn arm strobe rd5 polb5 cmp5 irefn5 irefp5 vbn5 vbp5 vdn5 vbf5 vbt5 vdd 0 lvq_learn
Xc5    x5 vbn5 vbp5 vdn5 sn spb polb5 sel rd5 vbf5 vbt5 zp zn vdd 0 lvq_cell
Xl6    x6 yda6 lsbhigh learn arm strobe rd6 polb6 cmp6 irefn6 irefp6 vbn6 vbp6 vdn6 vbf6 vbt6 vdd 0 lvq_learn
Xc6    x6 vbn6 vbp6 vdn6 sn spb polb6 sel rd6 vbf6 vbt6 zp zn vdd 0 lvq_cell

* The reference current finds no path at the zero start of the operating
* point, which then lands on a false solution with VBN above 200 V.
.nodeset v(vdn1)={vdd/7} v(vbn1)=0.5 v(vbp1)={vdd-0.6}
.nodeset v(vdn2)={vdd/7} v(vbn2)=0.5 v(vbp2)={vdd-0.6}
.nodeset v(vdn3)={vdd/7} v(vbn3)=0.5 v(vbp3)={vdd-0.6}
.nodeset v(vdn4)={vdd/7} v(vbn4)=0.5 v(vbp4)={vdd-0.6}
.nodeset v(vdn5)={vdd/7} v(vbn5)=0.5 v(vbp5)={vdd-0.6}
.nodeset v(vdn6)={vdd/7} v(vbn6)=0.5 v(vbp6)={vdd-0.6}

.csparam half    = {vdd/2}
.csparam low     = {0.2*vdd}
.csparam high    = {0.8*vdd}
.csparam code0   = {code0}
.csparam code    = {code}
.csparam tcode   = {tcode}
.csparam tfirst  = {start}
.csparam tlast   = {stop}
.csparam trest   = {pon-tedge}
.csparam tpumped = {poff-tedge}
.csparam tend    = {tend}
.csparam y1      = {y1}
.csparam y2      = {y2}
.csparam y3      = {y3}
.csparam y4      = {y4}
.csparam y5      = {y5}
.csparam y6      = {y6}

* Gear with trtol = 1, which takes the estimate of each step's truncation
* error at its full size, where the default of 7 divides it by seven. A
* POLB that leaves the preset before the code in which CMP rises, or
* changes after its capture, is counted wrong below, so a jump of the
* latch with no clock fails the row unless it lands in that code.
.option method=gear trtol=1

.control
* static trip of each column
* The trip is the offset at which CMP crosses half the supply. Every
* operating point needs gmin stepping, about 0.4 s a column, so the trip
* is bracketed at 2.5 mV either side of y and then halved seven times, to
* 0.04 mV, in nine operating points instead of a sweep of fifty. A column
* whose CMP is high below the bracket, low above it or missing has no
* trip and counts as wrong below.
foreach k 1 2 3 4 5 6
  alter voffset$k dc = -2.5m
end
op
foreach k 1 2 3 4 5 6
  let level = -1
  let level = v(cmp$k)
  if (level lt -0.5) | (level gt half)
    alter vbelow$k dc = 1
  end
  alter voffset$k dc = 2.5m
end
op
foreach k 1 2 3 4 5 6
  let level = -1
  let level = v(cmp$k)
  if level lt half
    alter vabove$k dc = -1
  end
end
repeat 7
  foreach k 1 2 3 4 5 6
    let below = @vbelow{$k}[dc]
    let above = @vabove{$k}[dc]
    let middle = 0
    if (below lt 0.5) & (above gt -0.5)
      let middle = (below + above) / 2
    end
    alter voffset$k dc = $&middle
  end
  op
  foreach k 1 2 3 4 5 6
    let middle = @voffset{$k}[dc]
    let level = -1
    let level = v(cmp$k)
    if level lt -0.5
      alter vbelow$k dc = 1
    else
      if level gt half
        alter vabove$k dc = $&middle
      else
        alter vbelow$k dc = $&middle
      end
    end
  end
end
foreach k 1 2 3 4 5 6
  let below = @vbelow{$k}[dc]
  let above = @vabove{$k}[dc]
  if (below gt -2.6m) & (above lt 2.6m) & (below lt above)
    let mv = (below + above) / 2 * 1000
    echo "trip_mv = $&mv"
  else
    echo "column $k: CMP does not rise within 2.5 mV of y"
  end
end

* conversion
alter vdcmode dc = 0
tran 2u $&tend

* A transient that does not start leaves an operating point's plot
* current. Vdcmode is 0 only in the transient, and a transient that stops
* early has no last reading.
let mode = -1
meas tran mode find v(dcmode) at=$&tpumped
let ran = (mode gt -0.5) & (mode lt 0.5)
if ran eq 0
  echo "the conversion did not run to its end"
end

* expected bit and readings of each column
* The expected bit is the LSB of the first code above y plus the trip.
* Less than 2 mV above it the comparator may decide within the next code
* instead, so either bit is right (expected = 2), except at code 67,
* after which no edge comes and the preset 1 stays. Each reading starts
* from a mark far from any node, since a failed measure keeps the vector.
let wrong = 0
foreach k 1 2 3 4 5 6
  let bad = 0
  let below = @vbelow{$k}[dc]
  let above = @vabove{$k}[dc]
  let trip = (below + above) / 2
  let expected = -1
  if (below gt -2.6m) & (above lt 2.6m) & (below lt above)
    let level = y$k + trip
    let index = floor((level - code0) / code) + 1
    if index lt 0
      let index = 0
    end
    let margin = code0 + index * code - level
    if margin lt 1n
      let index = index + 1
      let margin = margin + code
    end
    if index gt 67
      let expected = 1
    else
      if margin ge 2m
        let expected = index % 2
      else
        if index lt 67
          let expected = 2
        else
          let expected = 1
        end
      end
    end
    echo "expected = $&expected"
  else
    echo "column $k: no trip, so no expected bit"
    let bad = 1
  end

  let early = -100
  let held = -100
  let rested = -100
  let pumped = -100
  let preset = 100
  let captured = 100
  if ran
    meas tran early  find v(cmp$k)  at=$&tfirst
    meas tran held   find v(polb$k) at=$&tlast
    meas tran rested find v(polb$k) at=$&trest
    meas tran pumped find v(polb$k) at=$&tpumped

    * CMP's first rise after the settle
    * A measure that finds nothing fails the run in the flow, so the rise
    * is taken from the vectors, and a time of 1 s stands for none.
    let late = time gt tfirst
    let risen = (v(cmp$k) gt half) * late
    let rise = vecmin(time + 1 - risen)
    if rise lt 0.5
      let capture = floor((rise - tfirst) / tcode)
      let delay = (rise - tfirst - capture * tcode) * 1e6
      echo "capture_code = $&capture"
      echo "capture_us = $&delay"

      * POLB at the edge of the code in which CMP rises, and 5 us after
      * the rise
      * In trial runs the flag set up to 6 us before CMP reached half the
      * supply, in a time step where CMP had not yet moved. Set within the
      * same code it captures the same LSB, so only a change of POLB before
      * that code's edge counts.
      let before = tfirst + capture * tcode
      let after = rise + 5u
      let preset = -100
      let captured = -100
      meas tran preset   find v(polb$k) at=$&before
      meas tran captured find v(polb$k) at=$&after
    else
      echo "column $k: CMP does not rise during the conversion"
    end
  end
  let found = (early gt -50) & (held gt -50) & (rested gt -50) & (pumped gt -50)
  if found & (preset gt -50) & (captured gt -50)
    let bit = rested gt half
    echo "polb = $&bit"
    if early gt half
      echo "column $k: CMP is high before the first code"
      let bad = 1
    end
    let between = ((held gt low) & (held lt high)) | ((rested gt low) & (rested lt high))
    if between | ((pumped gt low) & (pumped lt high))
      echo "column $k: POLB lies between the logic levels"
      let bad = 1
    end
    if (preset lt 50) & (preset lt half)
      echo "column $k: POLB leaves the preset before the code in which CMP rises"
      let bad = 1
    end
    if (captured lt 50) & ((captured gt half) ne (held gt half))
      echo "column $k: POLB changes after its capture"
      let bad = 1
    end
    if (held gt half) ne bit
      echo "column $k: POLB changes when YDA returns to rest"
      let bad = 1
    end
    if (pumped gt half) ne bit
      echo "column $k: POLB changes during the pump strobe"
      let bad = 1
    end
    if (expected ge 0) & (expected lt 2) & (bit ne expected)
      echo "column $k: POLB is $&bit where $&expected is expected"
      let bad = 1
    end
  else
    echo "column $k: a reading of the conversion is missing"
    let bad = 1
  end
  let wrong = wrong + bad
end
echo "wrong_bits = $&wrong"
.endc

.end
