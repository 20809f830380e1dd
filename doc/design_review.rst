=============================
Design review of the column
=============================

1. Findings
===========

The findings below were raised against the plan of the template column
before any cell was drawn (R1 to R10), by a second reading of the plan and
its specification (S1 to S3), while the template cell was being sized
and drawn (D1 to D5), while the column circuit was being designed
(D6 to D11), while the length axis of the device tables was repaired
(D12 and D13), while the refresh conversion was built and mended (D14 and D15), while the pump was mended at ff_hot (D16), by the third reading of the plan after the column circuit's
schematic (T1 to T10) and by the fourth reading after the tables by
width (V1 and V2), the last two entered here as each is mended or, where
it stays open, taken as far as it goes. Each row
gives the failing case, its severity, the
fix taken or the reason there is none yet, and the test or run that covers
it. Where the covering part is not built yet, the row names the part that
will bring it, and the open item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - At ff_hot an off nfet switch at VGS = 0 leaks 3.5 to 5.5 pA, more
       than the 4 pA pump, so the blocked path and the hold states drain
       y through its source.
     - The down path ends on VDN, a seventh of the supply from a divider
       in lvq_pumpbias, so every off nfet switch sits 0.23 to 0.28 V below
       its source. The pfet switches are 1 um long. Between strobes a
       park switch holds the node next to each source where the source is
       off, so the switches' leak goes to the park switch and not to y.
       The junctions on y are balanced at the hot corner by the drain
       length of the sources on y, which mapgm size chooses from the hold
       leak. The solver keeps each master's gate 4·UT from its rail at
       ff_hot, with body bias, and reports 183 mV (nfet) and 392 mV (pfet)
       against 123 mV (make size of 2026-12-21).
     - step and droop benches at every corner in the sign-off run
   * - R2
     - high
     - A cell above the last code of a 64-code staircase sees no edge and
       drifts up on every refresh.
     - Belongs to the column circuit: 68 codes, ARM presets a down step,
       YDA rests one code below code 0.
     - refresh bench, with lvq_learn
   * - R3
     - high
     - Followers at 100 pA fall too slowly after a row change, so no edge
       is captured below about 0.78 V.
     - The readout follower in the cell is four fingers of 5/1 um for 1 nA
       at 50 pA per square. ARM and the settling times belong to
       lvq_learn.
     - pattern and refresh benches, with lvq_learn and lvq_column
   * - R4
     - high
     - With equal sinks the minimum of z lies 28 to 55 mV below y.
     - The min branch's sink is one unit and the max branch's sink four,
       so that SMAX and SMIN meet at x = y and the output pair is
       balanced there; the pair's own mismatch shifts z but not the place
       of its minimum.
     - rows distance_min and distance_min_mismatch of the distance bench
   * - R5
     - high
     - Without a [spice] table every bench runs at the default gmin.
     - gmin and abstol of 1e-15 are in the locked [spice] table and in
       every deck that mapgm writes.
     - sign-off lock check; tests ngspice-2.1 and netcheck
   * - R6
     - high
     - The full refresh form would not fit the CI budget.
     - The sign-off form of refresh is a ten-code window; the full form is
       a make target.
     - stage times printed by .ci/run
   * - R7
     - medium
     - An offset budget given to the comparator alone misses the readout
       and replica followers and their sinks.
     - One 2.6 mV budget over all of them, referred through gm/ID.
     - offset bench and prediction check, with lvq_learn and mapgm size
   * - R8
     - medium
     - Drain-induced barrier lowering of the sources moves up against down
       by 7 to 18 % over 0.6 to 1.4 V.
     - mapgm size takes the spread over 0.5 to 1.5 V from gds/ID of the
       sources, centres up and down at 1.0 V, and sizes the sources so
       that the expected worst of 40 samples stays within 80 % of the
       limit.
     - step bench with 40 mismatch samples in the sign-off run
   * - R9
     - medium
     - A look-up outside a table crashed the solver instead of failing a
       prediction.
     - A look-up outside a table is refused by name, and the prediction
       check reports such a refusal as a failed prediction.
     - the fault gmid_swapped of the sign-off run
   * - R10
     - medium
     - A row current read from VDD alone leaves out the output devices.
     - The row current counts what the cells draw from VDD and from both
       row wires. The output pair now sources current into the row wires,
       so all of it comes from VDD.
     - stretch row row_current of the distance bench
   * - S1
     - high
     - z at one distance follows the stored level. With x one 0.1 V above
       y, z grows 58,600 times from y = 0.5 V to y = 1.4 V at tt, because
       the output devices are exponential in the follower outputs.
     - The output stage is a pfet_01v8_lvt differential pair with its
       gates on SMAX and SMIN, so z depends on their difference and not
       on the level. The distance is compressed beyond about 0.2 V, where
       the pair runs out of tail current.
     - row distance_min_levels of the distance bench
   * - S2
     - high
     - Four cells share one comparator, so a cell waits four cycles for
       its next update, and a leak budgeted for one cycle moves y past the
       unstable point.
     - mapgm size sizes the store for the hold leak of four full 68-code
       cycles at ff_hot, taken from an operating point of the cell, and
       grew it from 20 to 20.7 um.
     - droop bench now; refresh bench, with lvq_learn, which must hold
       the cell through the other rows' cycles
   * - S3
     - medium
     - At fs and y = 0.5 V the comparator pair is forced out of
       saturation, and its offset is measured only at 1.0 V.
     - mapgm size sizes pair and load from the offset budget and holds
       their headroom at 0.5 and 1.5 V at every corner. The offset bench
       ramps x through y at 0.5, 1.0 and 1.5 V on the schematic of
       lvq_learn with the extracted lvq_cell.
     - rows offset_0p5, offset_1p0 and offset_1p5 of the offset bench,
       and the locked row offset on the worst level of each sample
   * - D1
     - high
     - With the polarity switch next to the source, a change of POLB
       between strobes put its channel charge through the source into y,
       7.9 mV at tt in the schematic.
     - The strobe switch sits next to the source and the polarity switch
       at the rail, and both switches are of minimum width.
     - row step_polarity of the step bench
   * - D2
     - medium
     - The blocked path's inner nodes, precharged by the last step of the
       other polarity, shared their charge with the source at the next
       strobe and pulled the steps apart at ss_cold and sf.
     - Minimum-width switches on the stack with a jog to the source's
       width, so the inner nodes hold little charge, and a park switch on
       the node next to each source, which sets that node to the same
       level before every strobe (D16).
     - step bench at every corner in the sign-off run
   * - D3
     - medium
     - A device written with m copies draws one mismatch value for all of
       them in the kit's model, so the schematic's masters, sinks and
       readout showed the mismatch of one unit, while the extracted
       netlist has independent units.
     - Every device with m carries mult of the same value, which the kit
       uses only for mismatch and LVS ignores.
     - asymmetry prediction held against a Monte Carlo of the step bench
   * - D4
     - medium
     - At ss_cold and y = 1.5 V the 2 um select switch of the readout sits
       near threshold with about 7 mV across it, and its mismatch raised
       the offset seen at RD to about 5.9 mV.
     - The select switch is 8 um wide, which brings that term near 1 mV
       in a Monte Carlo of the readout chain.
     - offset bench, with lvq_learn
   * - D5
     - medium
     - In the schematic at ff_hot the blocked path leaks 0.78 to 0.91 pA
       against the pump during a strobe, a fifth of its current (strobe
       operating points of make size of 2026-12-21), so a down step
       predicted from the source alone would lie 20 to 22 % above the step
       bench (make predict of 2026-12-21, with that leak added back).
     - The solver predicts each step from the source current less the
       blocked path's leak. With the park switches (D16) the blocked
       path's node starts every strobe at its park level and stays where
       its source is off through the strobe, though it shares charge and
       drifts (DA from 1.75 to 0.89 V at ff_hot), so the leak is read from
       an operating point with the strobes off and the park switches on,
       where an
       operating point with the strobes on let that node settle where its
       source conducts, 1.0 to 1.1 pA at ff_hot. The leak is now 0.07 pA at
       most, and the step predictions lie within 1.00 to 1.035 of the
       step bench at tt, ss_cold and ff_hot (make size and make predict
       of 2026-12-21).
     - step predictions held against the step bench at ff_hot
   * - D6
     - high
     - A PTAT core with a standard pfet mirror needs VSG of the pfet, VBE
       and the drain voltage of the nfet under R within the supply. At
       ss_cold and 1.62 V the pfet alone takes 0.88 V and VBE 0.8 V, so
       the nfet under R had no drain voltage and the core ran at a tenth
       of its current.
     - The core mirror and the core nfets are lvt. The outputs leave the
       core through a grounded diode of sink units (NB) and a standard
       pfet diode (PB), so the tail, the gain load and the sinks mirror
       devices of their own kind.
     - bias bench at every corner; ptat study of doc/studies/run.sh
   * - D7
     - high
     - A start-up that watched the core's nfet gate NC released at sf with
       the core at picoamperes, since NC rises to about 0.6 V on diode
       leakage alone; the core then decayed to zero.
     - The start-up watches a copy of the core current instead: an lvt
       nfet with its gate on NC and its source on the emitter E1 pulls
       the start-up node down only when the core carries current, and the
       start-up device pulls PC into E1 until then.
     - bias bench, started at every corner; ptat study, which starts from
       a dead supply
   * - D8
     - medium
     - The MOS resistor has its gate on VDD, so the core current follows
       the supply and the temperature: the comparator tail runs from 32 nA
       at ss_cold to 239 nA at ff_hot, and the sinks from 0.19 to 1.36 nA
       a unit (ptat study of doc/studies/run.sh, output of 2026-12-20,
       with the tail of ten units).
     - None yet; the column's timing is set at ss_cold, where RD and the
       replica output take 33 and 18 us after ARM to come within 1 mV
       (settle study of doc/studies/run.sh, output of 2026-12-21).
       The PTAT bias of the next release takes over VBN and VBP as well.
     - offset and learn benches at ss_cold
   * - D9
     - medium
     - Selecting a row and ARM move y by -2.5 to -3.4 mV in the extracted
       cell on the store of 20 um through the readout device's gate, while
       the row is selected (learn bench of the sign-off run of
       2026-12-21).
       Learning and refresh both decide on the shifted y, so the stable
       levels hold, but the distance of an unselected row is computed on
       the unshifted y, so a learned template sits that much above x.
     - None yet; the shift is printed as select_mv by the learn bench.
       It adds to the distance minimum of -3.6 to +0.1 mV (the same run)
       against the limit of 15 mV.
     - learn bench, select_mv
   * - D10
     - medium
     - The latch has no state of its own at power-up: without an ARM
       pulse it settles on its metastable point and draws about 20 uA at
       tt in the bias bench.
     - Every cycle begins with ARM, which presets the latch; the bias
       bench gives ARM at the end of the supply ramp as a power-on preset.
     - bias bench
   * - D11
     - medium
     - In a refresh study at tt, with y held at 0.99 V and the staircase
       climbing, the trapezoidal rule flipped POLB at falling edges of
       LSB while CLK stayed low, so the latch ended on the wrong step.
       Under Gear the same deck holds POLB until the edge of CMP and
       captures LSB = 0.
     - The benches that read the latch, learn and bias, integrate by
       Gear. The refresh bench will do the same.
     - row learn_polarity_held of the learn bench
   * - D12
     - medium
     - At the ss and ff processes the kit's models step across their bin
       edges, while at tt, sf and fs they join within 0.9 %. ID/W steps
       by up to 3.7 % at L = 0.5 um and by up to 16 % and 5 % at
       W = 0.55 and 1 um at ss_cold, and ngspice takes the edge itself
       from the bin below (lookup study of doc/studies/lookup.tcl of
       2026-12-20). The width axis held 0.56 um
       only at the edge of 0.55 um, so the segment from 0.42 um took its
       upper value from the bin above. On those tables test lut-10.6 read
       an nfet_01v8 of 0.49 by 16 um, the down pump source, 4.3 % low at
       ss_cold, and a pfet_01v8 of that size at VSG = 1.0 V 17 % low.
     - The length axis holds 0.505 um, the start of the bin above 0.5 um,
       and the width axis 0.5 um, the end of the bin below 0.55 um; at ff
       pfet_01v8 from 0.51 to 0.55 um with L of 8 um or more stops ngspice
       on a negative pclm, so no point lies closer. Both devices of 0.49
       by 16 um now read within 1.2 % at ss_cold, and the solver moved the
       down source to 0.48 um with 175 master units (make size of
       2026-12-20). The edges at 1, 3,
       5 and 7 um keep one point each: pfet_01v8_lvt of 1.5 um at
       L = 0.7 um reads 4.6 % low at ss_cold and 2.2 % low at tt, where
       ID/W also bends more than 1/W takes. No device of the design lies
       between 1 and 2 um.
     - tests lut-10.6 and char-2.1a and 2.1b; listed misses lut-10.5 to
       lut-10.7 for the edge at 1 um
   * - D13
     - high
     - At ngspice's default reltol of 1e-3 the step bench misreads the
       pump's step, a few femtocoulombs on the store. On the schematic at
       ff_hot the up step reads 3.53, 3.49 and 3.39 mV at y = 0.6, 1.0
       and 1.4 V where reltol = 1e-5 gives 3.79, 3.74 and 3.64 mV, and
       the asymmetry 23, 19 and 15 % where it is 29, 25 and 21 %; at tt
       it reads 3.5, 0.1 and 3.7 % where it is 6.8, 3.1 and 0.5 %. The
       extracted cell at ff_hot reads 17.5 % at y = 0.6 V where reltol of
       3e-4 and 1e-5 give 28.3 and 28.0 %. The learn bench's up step at
       ff_hot moved from 3.62 to 3.29 mV between two extracted cells that
       differ by 10 nm of source width, and reads 3.47 mV at reltol 1e-4.
       The step rows are therefore signed off on a reading several points
       of asymmetry off (probes of 2026-12-20 on the decks of the sign-off
       run, with only the reltol changed).
     - The misreading was of the charge that reached y after the pulse
       through the always-on sources. With the park switches (D16) that
       charge goes to the rails, and the step bench at ff_hot reads each
       step within 0.05 mV of the same bench at reltol 1e-5 on the
       schematic (test step-4.1, which passes since that change).
     - test step-4.1
   * - D14
     - high
     - ngspice flips bistable logic of lvq_learn without a cause in the
       circuit: at an edge of LSB, with the latch's clock steady, the
       flag or a cross-coupled pair of the latch changes state between
       two time points. In the conversion bench with code edges of 2 us
       it happened at tt and sf under Gear at the default trtol and at
       trtol 1, with first-order Gear, with reltol 1e-4 and with the step
       bounded to 0.2 or 0.5 us; a capture run of one sample flipped or
       not as only its end time changed.
     - The conversion and capture benches give every edge 5 ns and
       integrate by Gear with trtol 1, with which no column of either
       flipped at any corner or condition in the sign-off runs of the
       present column (sizing report, sections 7.5 and 7.6). The capture
       bench counts a change of POLB with no clock apart, as
       unclocked_changes. The cause in the simulator is not found.
     - conversion bench at every corner; capture bench, figure
       unclocked_changes
   * - D15
     - high
     - With the row selected as ARM rose, CMP could stand high when ARM
       ended and set the flag before any code, so the latch took the
       resting LSB at fs and sf, most at -40 C.
     - ARM holds OUT low and O2 high, so CMP is low when ARM ends.
     - capture bench, rows refresh_hold_capture_*; fault
       comparator_reset_removed
   * - D16
     - high
     - Floating inner nodes and 8 um masters set settled steps at ff_hot
       up to 57 % apart (update bench, d86590b).
     - Park switches hold the inner nodes between strobes; masters have
       the sources' length.
     - update bench rows; fault pump_park_open
   * - T1
     - high
     - In refresh the latch was clocked by CMP. After a correct capture
       near 1.5 V, YDA's return to rest lets CMP fall in about 0.2 us,
       since O2 is pulled up only by the gain load's few nanoamperes,
       while D already follows LSB again. Under Gear, 3 of 4 columns at
       tt flipped POLB and 2 of 3 at ss_cold were left at 0.78 V, so an
       up step becomes a down step. The learn bench cannot see it,
       since STROBE falls with D equal to the stored bit.
     - A capture flag of two NOR gates, set by CMP and cleared by ARM,
       clocks the latch in refresh, so that CLK rises once per
       conversion and not when CMP falls. ARM holds OUT low and O2 high
       (D15), so CMP is low when ARM ends and only a flip sets the flag.
       The conversion bench reads no wrong bit at any corner, and with
       the latch clocked by CMP again it reads 6 at tt and sf (sizing
       report, section 7.5).
     - row refresh_hold_conversion of the conversion bench at every
       corner in the sign-off run; the fault capture_flag_bypassed,
       which clocks the latch from CMP again
   * - T2
     - high
     - At ss_cold the PTAT bias gave the comparator a tail of 32 nA and
       the gain stage 3 nA. The comparator decided 33 to 34 us after a
       code edge at 2 mV of overdrive up and 36 to 43 us down, and 10
       to 15 us at tt and at sf and fs (delay bench on the sizes of
       commit 89153aa), so a conversion at ss_cold decided in a later
       code than learning does.
     - `mapgm size` reads the column's PTAT currents at each corner from
       an operating point of the bias, and its delay rule, a numerical
       hand calculation from the front end's operating points, gives
       the decision time after a code edge at 2 mV past the trip, up and
       down, at every corner and y = 0.5, 1.0 and 1.5 V. The tail grows
       in steps until the slowest decision is within 7 us, 70 % of half
       a code step. The rule showed that the replica output's settling
       on each code and RD's recovery from the pair's kick, not the tail
       alone, set most of the time at ss_cold, so the replica chain is
       now four times the readout chain and the sinks eight units
       (were two and two); the load is twenty units of 3 / 1 um each
       side (was five of 12 / 1 um), which quarters the gain stage's
       gate on the pair's output, and the tail is forty units (was
       ten). At 2 mV the bench now decides in 6.8 to 7.3 us up and 7.6
       to 8.3 us down at ss_cold and within 2.9 us at the other corners
       (sizing report, section 7.4). The rule reads 0.81 and 0.83 of the
       bench at ss_cold and y = 1.0 V. The offset budget and the
       headroom are now taken on each corner's bias currents and hold
       at y = 0.5 and 1.5 V.
     - row refresh_hold_delay of the delay bench at every corner in the
       sign-off run; rows "decision up" and "decision down" of `make
       predict`, which hold the rule against the delay bench within 25 %
       at ss_cold and y = 1.0 V; tests comparator-12.1 to 13.6 and
       benches-4.1 to 4.11
   * - T3
     - high
     - The distance, step and droop benches fed VBF an ideal 1 nA at every
       corner, while in the column VBF is made from two PTAT sink units,
       so the distance stage's tail, slopes and row current were signed
       off 0.39 to 2.7 times off the column's.
     - The three benches take VBN, VBP, VDN, VBF and VBT from lvq_learn,
       held in learning mode, and their only ideal inputs are the supply,
       IREFN, IREFP and stimuli. With the column's bias the cell's tail at
       y = 1.0 V is 5.2, 22.7 and 50.7 nA at ss_cold, tt and ff_hot where
       the ideal reference gave 13.8, 14.4 and 16.0 nA, and a row of 16
       cells draws 0.08 to 0.82 uA (sign-off runs of 2026-12-20). Until lvq_learn is drawn these benches run it on
       its schematic, so the step and distance rows stand in the pending
       list, met on the schematic.
     - distance, step and droop benches at every corner in the sign-off
       run; hand slope of test distance-3.1 on the bench's own tail and
       sink unit
   * - T4
     - high
     - The solver balanced the store's leak and sized the store before it
       centred the up master (145 to 152 units) and never after, and the
       bound mixed the ff_hot leak with the tt store and step. With the
       drawn units the worst schematic leak at ff_hot was 0.124 pA, which
       needed 893 fF against the 869 fF drawn, and the extracted cell
       drooped 0.204 mV/ms at ff_hot, half the ff_hot step over the
       9.64 ms between two updates of a cell.
     - Each round of the solver centres the up master, balances the
       drains on y and takes the bound on the sizes it writes: the leak
       charge of four cycles at ff_hot, times 1.2 for the drawn cell's
       larger droop, against a third of the low-cap MiM by the least
       predicted ff_hot step. The leak was set by the junctions of the
       pump stacks' inner nodes at 85 degC, which fed y through the
       always-on sources. With the park switches (D16) they no longer
       reach y, the worst leak at ff_hot is 4.9 fA and the bound holds at
       0.055 of the charge allowed on a store of 20 um (sizing report,
       section 4). Whether the levels hold between updates stays open
       under the refresh bench's row.
     - tests store-3.3 to 3.3b (the bound just past on each side),
       store-7.2 (the leak over the store bench's capacitance meets the
       droop bench within 0.8 to 1.25), store-5.8 to 5.13 and size-11.1
       to 11.5; the leak stage of `make test`, which holds the solver's
       droop within 25 % of the extracted cell's; row refresh_hold
   * - T5
     - medium
     - The sign-off refresh window of ten codes from five below y0 runs
       codes -3 to 6 at 0.5 V and 61 to 70 at 1.5 V, which the staircase
       does not have, and the port table ended the staircase at code 68.
     - The conversion bench runs the staircase of codes 0 to 67 only,
       from benches/staircase.tcl, with YDA at rest at 0.453125 V before
       and after it, and a cell whose trip lies above code 67 is expected
       to keep ARM's preset. The cells at 1.484375 and 1.5 V capture
       codes 65 and 66 at every corner. The windowed form of the refresh
       bench, clipped to codes 0 to 67, follows with the refresh bench.
     - conversion bench, cells at 1.484375 and 1.5 V; the refresh bench,
       with its row refresh_hold, when it is built
   * - T6
     - high
     - `make predict` ran its benches on the committed sizes but predicted
       the freshly solved ones, and the gm/ID fault passed on the text
       "prediction check failed", which a look-up refusal prints too.
     - The check writes the solved sizes with copies of the cells in its
       run folder, as the solver's own bench runs do, and simulates
       those. A row that disagrees fails as "row NAME disagrees", one the
       solver could not predict as "row NAME not predicted", and the
       gm/ID fault's expected text is "row asymmetry sigma % disagrees".
       The up step at tt and y = 1.0 V, on which the solver centres the
       up master, is named "(tuned on)" in the table.
     - test predict-2.3a; the gm/ID fault of the sign-off run
   * - T7
     - high
     - The device tables held W = 1 um only, while the kit bins its models
       in width: one finger of pfet_01v8 at L = 1 um and VSG = 0.79 V
       carries 8.83, 2.94 and 1.90 nA/um at W = 1, 4 and 40 um. The
       comparator tail, one 40 um device on a 4 um diode, mirrored 6.5:1
       where the sizing wrote 10:1, and the solver read the pump sources'
       current at 1 um for sources of 0.96 and 1.27 um.
     - The tables gain a width axis at every bin edge, and the look-up
       reads the width of one finger. The solver reads each pump source
       at every width of its stack and takes the crossings of the target
       current, since a narrow source carries more than its share. Every
       mirror of the column is drawn from units of one width: the tail is
       units of the PB diode and the comparator load units of the gain
       stage's nfet each side (ten and five, and since T2 forty and
       twenty), and the solver refuses a unit of another size. The
       pump masters are units of their source's width and length, since
       the kit's nfet models of 8 and 16 um part with the corner (D16).
       The tail mirrors its diode 39.9:1, and the gain load 1.02:1
       (mirrors study of doc/studies/run.sh of 2026-12-21).
     - tests lut-8.1 to lut-8.3, comparator-4.7 to 4.10 and 7.7a,
       size-8.1 to 8.5; mirrors study of doc/studies/run.sh
   * - T8
     - medium
     - The MiM-open fault failed step_up, but because the Y label sat on
       the capacitor's side of the removed via3: the bench probed the
       detached plate and read no step.
     - Y is labelled on metal 3 of the island at its via2, the devices'
       side of the via3 to the top plate. Under the fault y keeps its
       gates and wiring only, and the step bench reads a step many times
       the limit (sizing report, section 10).
     - the MiM-open fault of the sign-off run
   * - T9
     - medium
     - Several of the project's own checks had no case just past their
       limit or in both orders, and a test of the leak accepted anything
       from 0.01 to 1 pA.
     - Each own check has cases just past its limit, in both orders where
       it picks a worst, least or greatest, and with a missing or garbled
       input. The cases found three faults of the benches' control
       blocks, mended here: the offset bench sought each level's trip
       from its start to the end of the run, so a level that never
       tripped read the next level's trip; and the learn bench kept the
       readings of the column before when one failed, so a missing POLB
       or y counted nothing. The bias bench's started flag still passes
       a column that draws no current at both readings.
     - tests size-9.1 to 9.5 (headroom, margin, least area), size-10.1 to
       10.7 (centring), size-11.1 to 11.5 (leak balance), comparator-2.6,
       6.5 to 6.8 and 10.1 to 10.10 (worst point, budget), benches-1.1 to
       1.9 (offset bench), benches-2.1 to 2.11 (learn bench), benches-3.1
       to 3.7 (bias bench), agree-1.1 to 2.3 (a run of zero), store-3.3a
       and store-7.2; listed miss benches-3.7
   * - T10
     - high
     - On two cores the sign-off run took 4,544 s of a 45-minute budget
       and CI 90 minutes of 60, before the refresh, column and pattern
       benches exist. The distance bench ran one DC sweep three times,
       once for each cell, though each sweep moves all three cells.
     - The distance bench runs each sweep once and reads all three cells
       from it. .ci/run runs `make test`, which prints each stage's time.
       At commit 9dcc750, with the update bench and seven faults, a clean
       clone held to two cores took 2,192 s for the sign-off stage (1,166 s
       of spec and 1,024 s of faults) and 2,800 s in all (sizing report,
       section 11), within the budget with 800 s to spare. The benches run
       lvq_learn's schematic copy of the pump bias, 31 devices, where the
       extracted pump bias has 814 transistors, so their time rises again
       when lvq_learn is drawn.
     - stage times printed by `make test` in .ci/run, measured on a clean
       clone held to two cores
   * - V1
     - high
     - An integer length between two integer axis points read the lower
       axis point, because the length weight was the logarithm of a
       quotient of two integers, which Tcl divides as integers. `mapgm
       lut nfet_01v8 tt 2 3 0.9 20` answered 214.9 nA/um, the answer for
       L = 2 um, where L = 3.0 gave 144.2 nA/um.
     - Every weight of the look-up is formed in real arithmetic, whatever
       the form of its argument.
     - tests lut-9.1 to lut-9.3: each axis of a table of integer points,
       the VGS of a gm/ID and the command line, each with an integer and
       the same value written as a real
   * - V2
     - medium
     - Between the length axis points ID/W read 0.93 to 0.95 of the kit
       at L = 0.7 um, about 3 % off at 3 um and 4.6 to 4.8 % off at
       1.5 um, while the axis lacked the bin edge of pfet_01v8_lvt at
       1.5 um and the look-up blended in ln L.
     - The length axis holds every length bin edge of the three devices
       from 0.35 to 8 um, the start of the bin above 0.5 um (D12) and
       points inside the bins where ID.L/W bends most, 16 lengths in all,
       and the look-up blends ln(ID.L/W), gm/ID and gds/ID linearly in
       1/L. To keep `make char` within its budget the VGS axis is taken in
       20 mV steps, which adds 0.5 % of ID/W at most between two of them. At the tests' points between the length points ID/W reads
       within 1.8 % and gm/ID within 0.3 % of an operating point at tt
       and ss_cold. Over the grid at widths on the axis the worst segment
       reads ID/W up to 3.7 % and gm/ID up to 3.9 % off (lookup study of
       doc/studies/lookup.tcl of 2026-12-20). `make char` took 266 s on
       two cores (char stage of `.ci/run` at commit 3f174c9).
     - tests lut-10.1, lut-10.2, lut-8.4 and char-2.1b; lookup study
