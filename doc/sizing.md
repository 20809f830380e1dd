# Sizing of the template cell, pump bias and column circuit

## 1. Design

The template cell stores y on a cap_mim_m3_1 and moves it in steps of one 1 ms pump pulse. The down source is an nfet on VBN and the up source a pfet on VBP, each fed from a diode-connected master in lvq_pumpbias that mirrors a 1 nA reference down to about 3.5 pA. Between strobes a park switch holds the node next to each source where that source is off. `mapgm size` solves every size of the pump, the store and the comparator front end from the device tables and Pelgrom fits of `make char`, the design inputs in spice/lvq_design.tcl and the locked specification, and writes spice/lvq_sizes.spice. `make size` fails when the committed sizing file differs from the solver's output.

The solver's figures of sections 2 to 5 come from `make size` of 2026-12-21 on the present sizes, and the predictions of section 8 from `make predict` of the same day on the sizes that it solves (design review T6). The column circuit's figures of section 7 come from the runs named there, and the sign-off figures of sections 6, 9 and 10 from `signoff run signoff/lvq_column.toml` of 2026-12-21 on the present sizes.

## 2. Solved sizes

The sizes that the solver chose are given below with the rule that sets each.

| size | now | rule |
|---|---|---|
| store | 20 × 20 µm | noise, and the leak of four cycles (section 4) |
| down source | 0.49 / 16 µm | current at the chosen gate voltage, read at each width |
| down master | 301 units of 0.49 / 16 µm | reference at the same gate voltage |
| up source | 0.57 / 16 µm | current at the chosen gate voltage, read at each width |
| up master | 295 units of 0.57 / 16 µm | centred on the down step in the step bench |
| drain on y, down and up source | 0.29 and 0.29 µm | hold leak centred on zero at ff_hot, on the centred sizes |
| park switches | 0.42 / 0.15 µm | hold the node next to each source between strobes (section 3) |
| select switch | 8 / 0.15 µm | offset at ss_cold and y = 1.5 V (design review D4) |
| comparator pair | 50.995 / 1.5 µm | offset budget (section 5) |
| comparator load | 20 units of 3 / 1 µm | units of the gain stage's nfet, whose gate loads the pair's output (section 7.4) |
| comparator tail | 40 units of 4 / 1 µm | units of the PB diode, the fewest that meet the delay rule (section 7.4) |
| gain load | 1 unit of 4 / 1 µm | a load unit's share of the tail |
| replica follower | 16 fingers of 5 / 1 µm, 4 select units | four times the readout chain (section 7.4) |
| follower sinks, RD and replica | 8 and 32 units of 4 / 4 µm | settling of the replica output and of RD (section 7.4) |

The store stays at the solver's first side of 20 µm, since the leak bound holds there (section 4). The cell's outline is 24.4 × 22.1 µm, 539.24 µm² against the limit of 600 µm² (sign-off run's figure lvq_cell.area_um2). Its height is set by the strip above the up stack's n-well that holds the park switches, whose gates sit on the SPB row.

The source lengths of 16 µm, the master length and the switch sizes are design inputs. The masters have the sources' length as well as their width, because the kit's nfet models at 8 and 16 µm part with the corner: at the sources' widths, 100 master units of 8 µm on 1 nA give one nfet source of 16 µm 5.91, 7.20 and 5.39 pA at tt, ss_cold and ff_hot, where units of 16 µm give 10.24, 10.21 and 10.27 pA, and the pfet holds within 1.5 % of tt at either length (master_length study of doc/studies/run.sh, output of 2026-12-21). With masters of 8 µm the down step led the up step at ss_cold and trailed it at ff_hot. Transistor widths of the pump are rounded to 0.01 µm, the step in which the kit's generators draw them, and every other size to the 0.005 µm grid, the comparator pair's width among them, which is not drawn yet and must be rounded to 0.01 µm when it is.

## 3. Pump

The pump current is the aim of 4 mV times the store as the step sees it at tt, over the 1 ms pulse. That store is the kit's MiM and the gates on y, 52 fF, which the store bench measures on each round's sizes (section 4). For each path the solver steps the sources' gate voltage in 5 mV steps. The kit bins its models in width, and in weak inversion a narrow source carries more than its share: at a gate voltage of 0.565 V and L = 16 µm a pfet_01v8 source of 0.56 µm carries 6.3 pA and one of 2 µm only 1.7 pA (tables of `make char`, tt). The current of a source is therefore not proportional to its width, so at each gate voltage the solver reads the current at every width of its stack on the 0.01 µm step, from the device's minimum to 1 µm for the nfet and 2 µm for the pfet, and each width at which the current crosses the target at y = 1.0 V is a candidate. The master's unit count follows from the reference current at the same gate voltage, with the master's units of the source's width. Both are read with the body bias of the down rail for the nfets. A candidate is kept only if its master keeps 4·UT of gate at ff_hot. Of the pairs of candidates whose expected asymmetry holds, the one with the least master area is taken.

The asymmetry is taken in two parts. The systematic part over y = 0.5 to 1.5 V is the integral of gds/ID of each source over its drain voltage, with up and down equal at 1.0 V. The mismatch part is σ(ΔI/I) = (gm/ID)·√(σVT,source² + σVT,master²) for each path, and the two paths add in quadrature. The expected worst of 40 samples is then held within 80 % of the 30 % limit.

The solver's pump figures are given below.

| figure | down | up |
|---|---|---|
| target current at tt | 3.46 pA | 3.46 pA |
| gate voltage at tt | 0.290 V | 0.540 V |
| master gate at ff_hot, 4·UT needed | 183 mV | 392 mV |
| σ(ΔI/I) from mismatch | 4.66 % | 4.65 % |

The systematic asymmetry is 7.1 %, 0 and −5.8 % at 0.5, 1.0 and 1.5 V, the mismatch σ of the asymmetry 6.58 %, and the expected worst of 40 samples 22.5 % against the 24 % allowed. The masters take 5,050 µm² of gate. The solver then runs the step bench at tt on the schematic and sets the up master's units until both steps at 1.0 V agree within 1 %. The tables gave 295 units, with which the bench read 3.934 mV up and 3.921 mV down.

Each stack runs from its rail through the polarity switch and the strobe switch to the source on y, one diffusion with the polarity switch at the rail, so that a change of POLB between strobes cannot reach y. Between strobes SPB is high, and an nfet of 0.42 / 0.15 µm on SPB holds the node next to each source where the source is off: UA at VSS and DA a threshold under VDD. The charge that a strobe leaves on that node, and the channel charge of the strobe switch, then go to the park switch and not through the always-on source into y, and a path that POLB blocks starts every strobe from the same level. A step is therefore the source's current over the pulse, whatever the edges of SN and SPB and the updates before it (design review D16). While a park switch is off, its leak goes to the rail through the closed switches of the active path, or into the blocked path's node, which stays where its source is off (section 8).

## 4. Store

The store must hold two bounds. C ≥ kT/σ² with a noise budget of σ = 0.1 mV, a tenth of the smallest step allowed, gives 494 fF at 85 °C. The leak between two updates of a cell must stay under a third of a step, since a larger drift carries y past the unstable point next to its level before the refresh can step it back. Four cells share one comparator, so the leak charge is that of four full update cycles at ff_hot, each of 50 µs of selection, 68 codes of 20 µs and the 1 ms pulse, 9.64 ms in all (design review S2). It is held against a third of C·μ, with C the low-cap MiM and μ the least predicted step at ff_hot over the levels and both directions.

Each round of the solver sizes the pump, centres the up master on the step bench and then balances the drains on y and takes the bound on those sizes, which are the ones written (design review T4). The hold leak comes from an operating point of the cell at ff_hot, in both POLB states and at y = 0.5, 1.0 and 1.5 V. The n+ drain of the down source on y leaks y down and the p+ drain of the up source leaks it up, so the solver lengthens the one that opposes the net leak until the leak of the six cases is centred on zero. The drawn cell may leak more than the schematic, so the bound takes the solver's leak times 1.2. A round whose store bench moves the gates on y by more than a percent of the store is sized again. The store then grows until it holds both bounds, but no wider than 22.1 µm, the widest side whose cell outline stays under 600 µm².

The store figures are given below.

| figure | value |
|---|---|
| worst hold leak at ff_hot, after centring | 4.9 fA (POLB high, y = 0.5 V) |
| drains on y, down and up source | 0.29 and 0.29 µm, the least length |
| leak charge of four cycles, with the margin of 1.2 | 0.057 fC |
| store, MiM at tt and at low cap | 812 fF and 716 fF (20 × 20 µm) |
| gates on y, store bench at tt | 52 fF |
| least predicted step at ff_hot | 4.34 mV (down, y = 0.5 V) |
| a third of the step's charge, low-cap MiM | 1.04 fC |
| leak charge over the charge allowed | 0.055, met |

The bound holds at the first round. The junctions of the stacks' inner nodes, which at ff and 85 °C leak 0.66 pA/µm² and 0.18 pA/µm (n+) and 0.27 pA/µm of p+ perimeter (junction study of doc/studies/run.sh), no longer reach y, since the park switches hold the node next to each source, so what reaches y is the junctions of the two drains on y and the channels of the off sources. The leak no longer depends on POLB, and both drains stay at their least length. Over the 9.64 ms between two updates of a cell the extracted cell at ff_hot drifts 0.057 mV.

The park switch of the up path holds UA at VSS, so when y lies near the supply the up source conducts from y into UA: its source-gate voltage is then y − VBP, short of its master's VDD − VBP by only VDD − y, so it carries about the pump current times exp(−(VDD − y)/(n·UT)). With the floating node of the cell before, UA rose to y and cut that current. At ss and 1.62 V with y = 1.5 V the extracted cell droops 0.107 mV/ms at 85 °C and 0.058 mV/ms at −40 °C, 0.56 mV over the 9.64 ms at ss_cold, a sixth of its step; at every other corner, and at y = 0.5 and 1.0 V, the droop stays under 0.01 mV/ms (`signoff sim signoff/lvq_column.toml droop`, and with `--corner ss_cold --at temp=-40`, of 2026-12-21). The refresh bench's row decides whether that drift holds the top level at ss_cold.

The solver's leak is held against the droop of the extracted cell at ff_hot after each sign-off run, by the leak stage of `make test`, within 25 %. The droop bench holds y at 0.5, 1.0 and 1.5 V, the levels of the solver's leak. In `signoff sim signoff/lvq_column.toml droop` of 2026-12-21 the extracted cell droops 0.0059 mV/ms at its worst at ff_hot, at y = 0.5 V, and the solver's 4.9 fA over the low-cap MiM and the gates gives 0.0064 mV/ms, a ratio of 1.08. Test store-7.2 holds the leak deck against the droop bench on the schematic by the store bench's capacitance, within 0.8 to 1.25.

The store bench (benches/store.sp) injects 40 pA for 1 ms into y of a held cell on the column's bias and subtracts the rise of a held twin, which takes out the hold leak, at a reltol of 1e-5. On the present sizes it gives 864.1, 966.4 and 766.9 fF at tt, ss_cold and ff_hot, against MiMs of 812.0, 914.0 and 715.9 fF, so the gates add 51 to 52 fF at every corner, 5.7 to 7.1 % (`mapgm bench store CORNER` of 2026-12-21). Test store-7.3 runs it on a planted store of 1 pF with a leak of 1 TΩ and reads 1.000 pF.

## 5. Comparator front end

The comparator pair and load are sized now and drawn with the column circuit. One budget of 2.6 mV σ covers the readout follower, the replica follower, both follower sinks, the pfet_01v8_lvt pair and the nfet load, each referred to the stored y through gm/ID at its operating point and through the followers' gain. The followers' levels with body bias come from an operating point of the front end at each corner, whose sinks and tail carry the currents of the column's PTAT bias at that corner, read from an operating point of the bias alone. The terms at the worst point, ss_cold and y = 0.5 V, are given below in mV σ, with those of the sizes before the delay rule in brackets, which took a fixed 100 nA tail and 1 nA readout current at every corner.

| readout | replica | readout sink | replica sink | pair | load | total |
|---|---|---|---|---|---|---|
| 0.89 (0.89) | 0.44 (0.63) | 0.29 (0.58) | 0.15 (0.41) | 1.99 (1.98) | 1.17 (0.97) | 2.54 (2.55) |

The pair dominates. It is 50.995 / 1.5 µm per side, with its n-well on VDD, on a tail of forty units of pfet_01v8 4 / 1 µm, over an nfet load of twenty units of 3 / 1 µm each side. The tail and the sinks are sized for the comparator's decision time (section 7.4); the larger replica and sinks lowered their terms, and the pair narrowed from 51.915 µm. The tail's units are those of the PB diode and the load's those of the gain stage's nfet, so both hold their ratio within one width bin, and the solver refuses a unit of another size. Every device keeps at least 4·UT of drain-source voltage beyond its saturation voltage at y = 0.5 and 1.5 V at every corner, on the corner's bias currents. The narrowest margins are 13 mV for the pair at fs and y = 0.5 V, 14 mV for both follower sinks at ss_cold and y = 0.5 V, and 42 mV for the tail at ss_cold and y = 1.5 V (`make size` of 2026-12-21).

## 6. Distance stage

Each cell adds a distance between x and y to two row wires, which the row sense holds at 0.3 V (a bench source in this release). Two nfet followers in parallel give SMAX ≈ max(x, y) − VGS and two in series give SMIN ≈ min(x, y) − VGS. A pfet_01v8_lvt pair with its gates on SMIN and SMAX and its drains on ZP and ZN splits a tail current between the wires, so z = I(ZP) − I(ZN) follows SMAX − SMIN and not the level at which both sit. The pair's n-well is on VDD. The min branch's sink is a quarter of the max branch's, so that SMAX and SMIN meet at x = y and the pair is balanced there (design review R4). The pair's own mismatch then shifts z but not the place of its minimum.

The sizes are design inputs and are given below.

| device | size | current at tt |
|---|---|---|
| followers, four | 2 / 2 µm | 160 pA (max branch), 40 pA (min branch) |
| sinks | 1 / 4 µm, four units and one | 38 to 42 pA a unit |
| tail | pfet_01v8 2 / 4 µm | 22.7 nA |
| pair | pfet_01v8_lvt 4 / 2 µm each | |

The bias comes from the column. Two sink units on NB of the PTAT bias in lvq_learn feed a pfet mirror, which drives 1.53 nA at tt into VBF of lvq_pumpbias (mirrors study, section 7.3). There a master of 40 sink units sets VBF, a copy of 40 units draws the same current through twenty tail devices in series, and that chain sets VBT. The chain carries the tail 14 times rather than twenty times its current, because a long stack in weak inversion does not divide like one device. The PTAT current follows the temperature and the supply, so the tail at y = 1.0 V is 5.2 nA at ss_cold and 50.7 nA at ff_hot (design review T3). The benches feed the cells from lvq_learn itself, and until lvq_learn is drawn its schematic runs with the extracted cells.

The tables ruled out the two other forms that the plan names. A MOS form of the reference's output conductance has nfet_01v8 at L = 4 µm in weak inversion give gds/ID of 0.12 V⁻¹ at VDS = 0.9 V and tt, so a 0.1 V distance moves 1.2 % of the standing current while the mismatch of two such devices, (gm/ID)·σVT ≈ 6 %, refers to about 0.5 V at the input; and the follower outputs fall to about 0.1 V at y = 0.5 V, where gds/ID of the same device at VDS = 0.2 V is 0.45 to 0.55 V⁻¹ over the corners, four times its value in saturation. A resistor-degenerated stage at these currents needs about 10 MΩ, thousands of squares of xhigh_po. The tail of the pair chosen is pfet_01v8 at L = 4 µm, whose gds/ID in saturation is 0.03 to 0.05 V⁻¹ over the corners, so the tail moves by a few percent over the range of levels.

The figures of the extracted cells on the column's bias at each corner are given below, each at y = 0.5 / 1.0 / 1.5 V, from `signoff run signoff/lvq_column.toml` of 2026-12-20 with the benches on lvq_learn. The runs on the length-axis sizes and on the present sizes (2026-12-21) gave the same minimum at every corner and level to the printed digit, except −1.1 mV at ff_hot and y = 1.0 V on the present sizes. The slopes are secants from x = y to x = y ± 0.1 V.

| corner | minimum at x − y (mV) | z at +0.1 V (nA) | z at +0.3 V (nA) | slope right (nA/V) | slope left (nA/V) | level ratio, x above / below | row of 16 cells (µA) |
|---|---|---|---|---|---|---|---|
| tt | −3.0 / −1.8 / −0.5 | 11.4 / 11.5 / 11.2 | 22.5 / 22.5 / 22.3 | 109 / 111 / 111 | 94 / 101 / 104 | 0.98 / 1.07 | 0.366 to 0.369 |
| ss_cold | −3.6 / −2.4 / −1.1 | 3.38 / 3.41 / 3.33 | 5.18 / 5.14 / 5.05 | 32 / 33 / 33 | 28 / 30 / 31 | 0.98 / 1.06 | 0.083 to 0.084 |
| ff_hot | −2.4 / −1.2 / +0.1 | 20.9 / 20.9 / 20.4 | 49.4 / 49.3 / 49.0 | 198 / 201 / 200 | 171 / 182 / 188 | 0.98 / 1.06 | 0.821 to 0.824 |
| sf | −3.0 / −1.7 / −0.4 | 11.6 / 11.6 / 11.3 | 22.6 / 22.5 / 22.3 | 111 / 113 / 112 | 96 / 102 / 106 | 0.98 / 1.06 | 0.366 to 0.370 |
| fs | −3.1 / −1.9 / −0.6 | 11.3 / 11.4 / 11.2 | 22.8 / 22.7 / 22.6 | 108 / 110 / 111 | 93 / 100 / 104 | 0.99 / 1.07 | 0.370 to 0.373 |

The same figures with an ideal reference of 1 nA into VBF at every corner, from the sign-off run on the width-axis sizes before the benches took the column's bias, are given below; the distance stage did not change between the two runs.

| corner | minimum at x − y (mV) | z at +0.1 V (nA) | z at +0.3 V (nA) | slope right (nA/V) | slope left (nA/V) | level ratio, x above / below | row of 16 cells (µA) |
|---|---|---|---|---|---|---|---|
| tt | −3.0 / −1.8 / −0.5 | 7.53 / 7.56 / 7.40 | 14.4 / 14.3 / 14.2 | 72 / 73 / 73 | 62 / 67 / 69 | 0.98 / 1.06 | 0.233 to 0.235 |
| ss_cold | −3.7 / −2.4 / −1.1 | 8.34 / 8.42 / 8.20 | 13.8 / 13.7 / 13.4 | 79 / 81 / 80 | 68 / 74 / 77 | 0.98 / 1.09 | 0.222 to 0.224 |
| ff_hot | −2.0 / −0.8 / +0.4 | 7.23 / 7.22 / 7.04 | 15.7 / 15.7 / 15.6 | 67 / 68 / 68 | 59 / 62 / 65 | 0.97 / 1.05 | 0.261 to 0.263 |
| sf | −2.9 / −1.7 / −0.4 | 7.63 / 7.64 / 7.44 | 14.4 / 14.3 / 14.1 | 73 / 74 / 73 | 64 / 68 / 70 | 0.97 / 1.05 | 0.233 to 0.235 |
| fs | −3.1 / −1.8 / −0.6 | 7.41 / 7.46 / 7.33 | 14.4 / 14.3 / 14.2 | 71 / 72 / 72 | 61 / 65 / 68 | 0.99 / 1.07 | 0.233 to 0.235 |

On the column's bias the tail, the slopes and z follow the PTAT current, 0.37, 1.58 and 3.2 times the ideal reference's tail at ss_cold, tt and ff_hot, and z at 0.3 V is 1.5 to 2.4 times z at 0.1 V. The minimum, which the ratio of the sinks sets, moves by 0.4 mV at most, and the level ratio by 0.03 at most. The row of 16 cells draws 0.08 to 0.82 µA against the stretch limit of 2 µA.

Over 40 mismatch samples at tt the minimum lies from −7.51 to +2.66 mV from y, against ±15 mV, on the present sizes (`signoff run signoff/lvq_column.toml` of 2026-12-21). The equivalent input offset of one cell, σ of z at x = y over the 40 samples divided by the mean slope at y = 1.0 V, is 13.1 mV; a change of the column's netlist changes the order in which the kit draws the mismatch, and a σ from 40 samples is known to about ±11 %. That is the offset the winner-take-all of the next release must allow for in each component, and it is set by the pair (4 / 2 µm of pfet_01v8_lvt at 9.8 mV·µm).

The level ratio stays within 0.98 to 1.07 against the limit of 0.8 to 1.25. What is left of it comes from the followers, whose gain falls with level through their body bias. The distance itself is compressed: z at 0.3 V is 2.0 times z at 0.1 V at tt, not three times, because the pair is in weak inversion and runs out of tail current beyond about 0.2 V. A row's sum is therefore a compressed L1 distance.

The slope is held against a hand calculation from the tables in the test distance-3.1. The followers are solved from the tables with their body bias at the bench's own sink unit, and z = I_tail·tanh((gm/ID)·(SMAX − SMIN)/2) with gm/ID of the pair at balance and the bench's own tail. At tt and y = 1.0 V it gives 108.1 nA/V against 111.0 nA/V from the distance bench on the schematic, for the bench's tail of 22.7 nA and sink unit of 40 pA (a hand run of `mapgm::hand::distance` on 2026-12-20).

## 7. Column circuit

lvq_learn in spice/lvq_learn.spice is the column's learn and refresh circuit, with the sizes of `mapgm size`. Its schematic is simulated in the sign-off run with the extracted lvq_cell; its layout follows in its own issue. It holds the parts below, in the order in which a decision passes through them.

| part | devices | size |
|---|---|---|
| reference select | transmission gates on LEARN for x and YDA | 0.42 / 0.15 µm each |
| replica follower | readout device at four times the cell's current, with four always-on select units | 16 fingers of 5 / 1 µm, 4 × 8 / 0.15 µm |
| follower sinks | RD and the replica output, on NB | 8 and 32 units of 4 / 4 µm |
| ARM discharge | RD, and the replica output with one switch for each select unit | 0.42 / 0.5 µm |
| comparator reset | nfet from OUT to ground and pfet from VDD to O2, both on while ARM is high | 0.42 / 0.5 µm |
| comparator | pfet_01v8_lvt pair, its n-well on VDD, nfet mirror load, pfet tail on PB | 50.995 / 1.5 µm, 20 units of 3 / 1 µm and 40 units of 4 / 1 µm |
| gain stage | nfet on the pair's output at the load's current density, pfet load on PB | 3 / 1 and 4 / 1 µm |
| output and logic | inverters, capture flag of two NOR gates, clock and data selects, six-NAND latch with ARM as preset | 0.42 and 0.84 / 0.15 µm |
| VBF reference | two sink units into a pfet mirror, into the diode of lvq_pumpbias | 4 / 4 and 2 / 4 µm |
| PTAT bias | two pnp_05v5 at 1:8, lvt core mirror and nfets, lvt nfet resistor with its gate on VDD, start-up | see below |

The pair's output swings only up to its common source, near 0.4 V at y = 0.5 V, so a gain stage at the load's current density sits between the pair and the output inverter and trips where the pair balances. In learning the latch samples NOT CMP at STROBE. In refresh it is clocked by a capture flag, two NOR gates that CMP sets and ARM clears, so it captures LSB once, when CMP first rises, and sees no edge when CMP falls again as YDA returns to rest; clocked by CMP itself, it lost the captured bit on that fall (design review T1). While ARM holds both inputs of the pair low, mismatch alone would decide CMP, so ARM also holds OUT low and O2 high. CMP is then low when ARM ends, whatever the width of ARM, and only a flip of the comparator sets the flag (design review D15). The latch is edge-triggered and built of six NAND gates, and ARM presets POLB high, a down step.

A refresh cycle selects a row and raises ARM with it. ARM discharges RD and the replica output, presets POLB high, clears the flag and resets the comparator. It must last at least 0.1 µs, about ten times the slowest discharge: after ARM rises with an edge of 5 ns, RD comes within 10 mV of its level under ARM in 9.5 ns at worst (fs, 85 °C and 1.98 V, from a cell at 1.5 V), the replica output in 6.2 ns and O2 within 10 mV of the supply in 3.7 ns, and with ARM of 0.1 µs no latch was clocked before the comparator flipped, at each of the five corners and the three conditions of section 7.6 (arm study of doc/studies/run.sh on the schematic cells, output of 2026-12-21). The benches hold ARM for 2 to 5 µs. YDA rests below code 0 through ARM and then climbs the 68 codes of 20 µs, LSB following each code; the flag clocks the latch once, when CMP first rises, and the pump strobe follows YDA's return to rest. In learning, STROBE samples NOT CMP after ARM and a settle, and the pump strobe follows.

The PTAT core puts UT·ln 8 across an nfet_01v8_lvt of 0.42 / 20 µm with its gate on VDD. Its mirror is 20 units of pfet_01v8_lvt 1 / 2 µm and its nfets lvt 20 / 2 µm, because with standard devices the core had no headroom at ss_cold (design review D6). One mirror unit feeds the grounded diode NB of 16 sink units; a copy of 16 units feeds the standard pfet diode PB of 4 / 1 µm, which the tail's forty units and the gain load mirror. The start-up senses a copy of the core current (design review D7). The bias of the ptat study of doc/studies/run.sh, read 450 µs after a ramp from a dead supply, is given below, with the tail of ten 4 µm units (output of 2026-12-20) and of the forty units drawn now (output of 2026-12-21). The supply is that of the bias with the tail.

| corner | tail, ten units | tail, forty units | sink unit | supply of the bias, ten units | supply of the bias, forty units | tail at 99 %, forty units |
|---|---|---|---|---|---|---|
| tt | 120.9 nA | 483.7 nA | 0.71 nA | 498 nA | 861 nA | 65 µs |
| ss, −40 °C, 1.62 V | 31.8 nA | 127.1 nA | 0.19 nA | 144 nA | 239 nA | 262 µs |
| ff, 85 °C, 1.98 V | 239 nA | 956 nA | 1.36 nA | 993 nA | 1,710 nA | 37 µs |
| sf | 121.0 nA | 484.2 nA | 0.71 nA | 503 nA | 866 nA | 64 µs |
| fs | 122.4 nA | 489.5 nA | 0.71 nA | 498 nA | 866 nA | 67 µs |

The solver reads the same bias at each corner from an operating point and gives the PB diode 12.04, 3.16, 23.73, 12.07 and 12.16 nA and the sink unit 0.687, 0.187, 1.321, 0.690 and 0.694 nA at tt, ss_cold, ff_hot, sf and fs (`make size` of 2026-12-21); the offset budget and the delay rule take those currents. The MOS resistor follows the supply and the temperature, so the currents span a factor of eight over the corners (design review D8), and the timing of the benches is set at ss_cold. There RD and the replica output come within 1 mV of their final values 33 and 31 µs after ARM (settle study of doc/studies/run.sh, output of 2026-12-21). Both overshoot when ARM falls, and the replica output returns on its sink current alone, so the study takes the last time each leaves a band of 1 mV about its final value. Before, it took the first entry into the band, 33 and 18 µs on the sizes before the delay rule, which an overshoot passes on its way up. The trip lags a ramp by 2.5 to 5 µs at tt (section 7.1). The bias bench starts the column with one cell from a dead supply, and 4 ms after the ramp its supply current lies within 0.01 % of the operating point at full supply at every corner (section 7.4 gives the currents). ARM at the end of the ramp presets the latch (design review D10).

### 7.1 Offset

The offset bench ramps x from y − 20 mV to y + 20 mV at 10 mV/ms in learning mode, at y = 0.5, 1.0 and 1.5 V, and prints the trip point less y at each level. Each trip is sought in its own level's window, and a level whose CMP never rises there leaves the bench without an offset, so the run fails (design review T9). The locked row takes one value a sample, so the bench prints the level with the largest offset of each sample as offset_mv, and three own rows hold each level's σ. The figures below come from `signoff run signoff/lvq_column.toml` at tt, 40 mismatch samples, on the schematic of lvq_learn with the extracted lvq_cell: of 2026-12-21 on the present sizes and on the sizes before the delay rule (commit 89153aa), of 2026-12-20 on the width-axis sizes, and at commit f8412ba before the width axis.

| y | σ now | σ before the delay rule | σ, width axis | σ before the width axis | limit of σ |
|---|---|---|---|---|---|
| 0.5 V | 2.26 mV | 2.48 mV | 2.36 mV | 2.16 mV | 3 mV |
| 1.0 V | 2.18 mV | 2.40 mV | 2.28 mV | 2.07 mV | 3 mV |
| 1.5 V | 2.15 mV | 2.36 mV | 2.24 mV | 2.02 mV | 3 mV |
| worst level of each sample | 2.27 mV | 2.48 mV | 2.37 mV | 2.16 mV | 3 mV (locked row) |

The budget at tt did not move with the new comparator (2.50, 2.41 and 2.37 mV, section 8), so the fall of about 9 % is the change of the samples, since the column's devices changed, within the ±11 % to which a σ of 40 samples is known.

The comparator did not change between the last two runs; the extracted cell did, and extraction renumbers its devices, so the kit draws other samples. On the width axis the σ rose by a tenth over the run before it, and the tail's current does not explain that: the budget of `mapgm::comparator::evaluate` at tt and y = 1.0 V, on the sizes above, gives 2.411, 2.415 and 2.418 mV for tails of 78.6, 100 and 120.9 nA. The tail's and the load's units change the order in which the kit draws the column's mismatch, so the 40 samples are other samples, and a σ from 40 samples is known to about ±11 %. Section 8 holds the predicted σ against a Monte Carlo of the bench.

The sign-off run draws mismatch at tt only. The same 40 samples at each corner, from `signoff sim signoff/lvq_column.toml offset --corner CORNER --samples 40` of 2026-12-20 on the width-axis sizes, give the σ and mean below, in mV at y = 0.5 / 1.0 / 1.5 V.

| corner | σ | mean | σ of the worst level of each sample |
|---|---|---|---|
| tt | 2.36 / 2.28 / 2.24 | 0.45 / 0.48 / 0.49 | 2.37 |
| ss_cold | 2.41 / 2.31 / 2.34 | 0.55 / 0.55 / −0.25 | 2.72 |
| ff_hot | 2.34 / 2.27 / 2.23 | −0.18 / −0.09 / 0.00 | 2.37 |
| sf | 2.38 / 2.30 / 2.25 | 0.50 / 0.52 / 0.53 | 2.38 |
| fs | 2.35 / 2.28 / 2.23 | 0.34 / 0.44 / 0.46 | 2.37 |

At ss_cold and y = 1.5 V the mean falls by 0.8 mV, where the tail has least headroom. There the level of largest offset changes from sample to sample, so the σ of the worst level, 2.72 mV, exceeds that of each level.

`make predict` holds the predicted σ of the whole budget at tt against a Monte Carlo of the same bench on the schematic cells, 40 samples, and checks the ramp against a DC search of one sample: the search deck keeps the bench's devices in their order, so the seed draws the same sample, holds ARM low and y at each level, and halves a window of ±20 mV on x sixteen times by operating points until CMP crosses half the supply. A ramp read on the wrong edge or in the wrong sense differs from the search by far more than the 0.5 mV allowed. These runs are the longest of the check, so they follow only when the other predictions hold; otherwise the check fails and says that they were not run. The figures of `make predict` in `.ci/run` at commit cc2b9d0, with the comparator's reset on ARM, are given below.

| y | predicted σ at tt | σ of the bench, 40 samples | ratio | mean of the bench | ramp, seed 1 | search, seed 1 | difference |
|---|---|---|---|---|---|---|---|
| 0.5 V | 2.50 mV | 2.55 mV | 0.978 | 0.36 mV | 0.497 mV | 0.445 mV | 0.052 mV |
| 1.0 V | 2.41 mV | 2.48 mV | 0.974 | 0.37 mV | 0.560 mV | 0.525 mV | 0.035 mV |
| 1.5 V | 2.37 mV | 2.44 mV | 0.972 | 0.39 mV | 0.600 mV | 0.575 mV | 0.025 mV |

The difference of ramp and search is the ramp's lag, 2.5 to 5 µs at 10 mV/ms, where it was 17 to 19 µs before the delay rule (section 7.4) and 22 to 23 µs with the tail of one 40 µm device. The schematic cell and the extracted one draw different samples, since extraction renumbers the devices, which is within the spread of a σ from 40 samples (±11 %). The reset devices changed the column's device list, so these are other samples than before the reset, when the bench read 2.41, 2.33 and 2.29 mV.

### 7.2 Learning step in the column

The learn bench runs one learning cycle in two columns, each of one cell and its lvq_learn: x is 20 mV above y = 1.0 V in one and 20 mV below in the other. ARM, a settle of 100 µs, STROBE, and a 1 ms pump strobe follow, and y is read with the row selected before and 90 µs after the pump. A column with a reading missing counts in both counters (design review T9). The bench integrates by Gear, because the trapezoidal rule flipped the latch with no clock edge in a refresh study (design review D11). The figures of the extracted cell from `signoff run signoff/lvq_column.toml` of 2026-12-21 are given below.

| corner | step, x above y | step, x below y | POLB at STROBE and at the pump's end, x above | the same, x below | shift of y at select and ARM |
|---|---|---|---|---|---|
| tt | +3.72 mV | −3.70 mV | 0, 0 | 1, 1 | −3.09 / −3.08 mV |
| ss_cold | +3.23 mV | −3.41 mV | 0, 0 | 1, 1 | −2.48 / −2.46 mV |
| ff_hot | +4.18 mV | −4.15 mV | 0, 0 | 1, 1 | −2.81 / −2.80 mV |
| sf | +3.71 mV | −3.70 mV | 0, 0 | 1, 1 | −2.84 / −2.82 mV |
| fs | +3.72 mV | −3.68 mV | 0, 0 | 1, 1 | −3.35 / −3.33 mV |

Every cell steps with the sign of x − y and no POLB changes between STROBE and the pump's end, at every corner. Selecting the row and ARM move y down by 2.5 to 3.4 mV while the row is selected (design review D9); on the store of 22.1 µm before, the same bench read −2.20 and −2.35 mV at tt (`signoff sim signoff/lvq_column.toml learn --corner tt` of 2026-12-21 at commit d86590b). The learn rows are stretch rows until lvq_learn is drawn, because the pending list holds only the locked rows and tool rows.

### 7.3 Mirrors

Every mirror of the column's bias is drawn from units of one width, because the kit bins its models in width (design review T7). The designed and simulated ratio of each, from one operating point of lvq_learn with one lvq_cell at tt, y = 1.0 V and 1 nA on IREFN and IREFP (mirrors study of doc/studies/run.sh, output of 2026-12-21 on the present sizes), are given below. The column of the units is the same study on the sizes before the delay rule (output of 2026-12-20), and the column before it on the sizes and netlists of commit f8412ba, with the tail of one 40 µm device and the load of one 60 µm device each side.

| mirror, input to output | designed | simulated | simulated, ten tail units | simulated before the units |
|---|---|---|---|---|
| PTAT core, XMP2 to XMP1 | 1 | 1.080 | 1.080 | 1.080 |
| PTAT core to NB, XMP2 to XMP3 | 0.05 | 0.0646 | 0.0646 | 0.0646 |
| NB diode to the PB feed, XMNB to XMNP | 1 | 1.095 | 1.095 | 1.095 |
| NB diode to the RD sink, XMNB to XMRS | 0.5 (0.125 before) | 0.518 | 0.130 | 0.130 |
| NB diode to the replica sink, XMNB to XMQS | 2 (0.25 before) | 2.071 | 0.260 | 0.260 |
| NB diode to the follower reference, XMNB to XMFN | 0.125 | 0.137 | 0.137 | 0.137 |
| PB diode to the comparator tail, XMPB to XMT | 40 (10 before) | 39.91 | 9.99 | 6.50 |
| PB diode to the gain load, XMPB to XMGL | 1 | 1.018 | 1.020 | 0.803 |
| follower reference, XMFD to XMFC | 1 | 1.014 | 1.014 | 1.014 |
| VBF diode to the cell's max sink, XMBF to XMSX | 0.1 | 0.105 | 0.105 | 0.105 |
| VBF diode to the cell's min sink, XMBF to XMSN | 0.025 | 0.0263 | 0.0263 | 0.0263 |
| VBF diode to its copy, XMBF to XMBC | 1 | 1.084 | 1.084 | 1.084 |
| chain of twenty tail units to the cell's tail, XMBT to XMZT | 20 | 13.7 | 13.7 | 13.7 |
| comparator load, XMN1 to XMN2 | 1 | 1.000 | 1.000 | 1.000 |

The pump masters feed picoamperes. A copy of each pump source with its drain at 1.0 V carries 3.43 pA (down) and 3.41 pA (up) at tt for the 1 nA reference, against the solver's target of 3.46 pA, and 3.36 to 3.44 pA on either path at each of the five corners, since the masters have the sources' width and length (mirrors study of doc/studies/run.sh, output of 2026-12-21).

The tail of forty units mirrors 39.9, 481 nA at tt, and the sinks of eight and thirty-two units 0.52 and 2.07 of the NB diode. With the units, the tail's ratio had moved from 6.5 to 10, and its current at tt from 78 to 120 nA. The gain load read 0.80 before, with the single 60 µm comparator load at 0.65 nA/µm and the gain nfet at 1 nA/µm; with the load drawn from the gain nfet's units both run at one density, and the gain load reads 1.02. The other mirrors were already drawn from units, and their ratios did not change. The PTAT core's outputs run 8 to 29 % above their design, so PB carries 12 nA where the core's twentieth would give 8.5 nA. The chain of twenty tail units in weak inversion carries its copy 13.7 times, not twenty times, as section 6 gives. The comparator load reads 1 because the pair is balanced at this point, which says nothing of its accuracy.

### 7.4 Decision time

In refresh the comparator must decide within half a code step, 10 µs, at 2 mV past its trip at every corner, since LSB changes at the next code edge (design review T2). The delay bench holds y at 0.5, 1.0 and 1.5 V in three columns in refresh mode, finds each column's static trip by a DC sweep of the reference in steps of 0.1 mV, and steps the reference by one code from one side of the trip to 2, 5 and 10 mV past it, up (CMP rises) and down (CMP falls). It prints the time from the middle of each edge to CMP crossing half the supply, and an edge without a decision within 40 µs prints 40. The own row refresh_hold_delay holds both 2 mV decisions of each column within 10 µs. The decision times at 2 mV, over the three levels, before and after the change are given below in µs, from `signoff sim signoff/lvq_column.toml delay --corner CORNER` of 2026-12-21 on the sizes of commit 89153aa and from `signoff run signoff/lvq_column.toml --only spec` of 2026-12-21 on the present column, with the extracted lvq_cell.

| corner | up, before | down, before | up, now | down, now | up at 5 / 10 mV, now | down at 5 / 10 mV, now |
|---|---|---|---|---|---|---|
| tt | 10.63 to 10.84 | 11.76 to 15.06 | 2.20 to 2.36 | 2.51 to 2.80 | 1.20 / 0.60 | 1.54 to 1.61 / 0.93 to 0.99 |
| ss_cold | 33.18 to 34.28 | 35.95 to 42.84 | 6.94 to 7.23 | 7.67 to 8.40 | 3.81 to 3.99 / 2.00 | 4.80 to 5.06 / 2.93 to 2.99 |
| ff_hot | 6.15 to 6.18 | 7.10 to 8.91 | 1.24 to 1.38 | 1.51 to 1.77 | 0.78 to 0.79 / 0.36 | 0.82 to 0.99 / 0.58 to 0.60 |
| sf | 10.55 to 10.65 | 13.03 to 14.96 | 2.18 to 2.21 | 2.60 to 2.78 | 1.20 / 0.60 | 1.59 to 1.60 / 0.82 to 0.89 |
| fs | 10.36 to 10.78 | 9.80 to 14.76 | 2.20 to 2.30 | 2.36 to 2.83 | 1.20 / 0.60 | 1.40 to 1.72 / 0.80 to 0.97 |

The trips lie 0.02 to 1.43 mV under y, and the worst decision at 2 mV is 8.40 µs, at ss_cold and y = 1.5 V, down. In the sign-off stage of `.ci/run` at commit cc2b9d0, on two cores, the bench took 71 s of runs in all. Before, the comparator decided inside the next code below 6 mV at ss_cold, so a conversion there read y several millivolts higher than learning does.

`mapgm size` sizes the tail from a delay rule. It reads the column's PTAT bias alone at each corner, PB's current and one sink unit's, and from the operating points of the front end at each corner and level it takes the node capacitances of the replica output, RD, the pair's output and O2 (gate, junction and overlap terms of the devices on each), the followers' and the pair's conductances, and the pair's output one code before each edge. Its deck holds the comparator's reset devices, off, on the pair's output and O2. It then integrates, in small steps, the replica output settling on the new code as a follower in weak inversion does, RD kicked by the pair's common source and output through the RD device's gate capacitances and pulled back by the cell's follower, the pair's output charged by I·tanh(v·gm/ID/2) against its output conductance, and O2 moved by the gain stage's nfet against its load, until O2 crosses half the supply. The tail grows by forty units, one gain-load unit's share, until the slowest decision lies within the aim of 7 µs, 70 % of the limit. The tail alone cannot meet the aim, because the replica output's and RD's time constants set most of the decision at ss_cold. With the sinks of two units and a replica of two, as before, the rule's slowest decision at ss_cold is 21.0 µs on forty tail units and 19.4 µs on eighty, where the tail also runs out of headroom at y = 1.5 V; with six sink units it is 9.6 and 8.1 µs (the rule on the pair of 54.565 µm, runs of 2026-12-21). So the replica chain is now four times the readout chain and the sinks eight units, both design inputs, and the solver keeps forty tail units, with the slowest decision of the rule at 6.94 µs at ss_cold, y = 1.5 V, down (`make size` of 2026-12-21 on the present column; 6.61 µs before the comparator's reset on ARM). The load's unit shrank from 12 / 1 to 3 / 1 µm, twenty units of the same area each side, because the gain stage's nfet is one of them and its gate was the largest capacitance on the pair's output.

The rule is held against the delay bench at ss_cold and y = 1.0 V by `make predict`: 5.67 µs against 6.91 µs up (0.819) and 6.80 µs against 8.26 µs down (0.823), on the schematic cells (`make predict` in `.ci/run` at commit cc2b9d0). It reads 0.82 to 0.88 of the bench at tt as well, so it is some 15 % fast everywhere, and the aim of 70 % covers that. It left out the overlap capacitances at first, with which it read half the bench.

The column draws more current for this. The tail is 484 nA at tt and 956 nA at ff_hot, where it was 121 and 239 nA. The supply current of one column with one cell, read 4 ms after a ramp from a dead supply by the bias bench, is given below, now from `signoff run signoff/lvq_column.toml --only spec` of 2026-12-21 on the present column and before from `signoff run signoff/lvq_column.toml` of 2026-12-21 on the sizes of commit 89153aa, where it was read at the operating point, which then agreed with the transient within 0.01 %.

| corner | supply before | supply now |
|---|---|---|
| tt | 1.32 µA | 1.70 µA |
| ss_cold | 0.75 µA | 0.85 µA |
| ff_hot | 2.39 µA | 3.15 µA |
| sf | 1.32 µA | 1.70 µA |
| fs | 1.33 µA | 1.72 µA |


### 7.5 Conversion

The conversion bench runs one refresh conversion in six columns, each an lvq_learn with one lvq_cell whose y is forced: 0.497 V, 3 mV below code 2, and the five levels 0.5, 0.515625, 1.0, 1.484375 and 1.5 V, which lie on codes. ARM, a settle of 100 µs, the staircase of codes 0 to 67 at 20 µs each with edges of 5 ns, YDA's return to rest and a pump strobe of 300 µs follow. LSB rests at the other level than the bit each column captures, high in four columns and low in two, so that a capture overwritten by the rest level shows. Each column's static trip is found first by operating points, and the bit expected is the LSB of the first code above y plus the trip; within 2 mV over that code either bit is right, since the comparator need only decide within half a code at 2 mV. A column is wrong when POLB differs from the bit expected, lies between the logic levels, changes when YDA returns to rest, during the strobe or away from its capture, when CMP is high at the first code, or when a reading is missing. The own row refresh_hold_conversion holds the count at zero at every corner. A conversion whose row is selected as ARM rises, with the codes at once after ARM, is the capture bench's case (section 7.6). The figures below come from `signoff run signoff/lvq_column.toml --only spec` of 2026-12-21 on the present column, with the extracted lvq_cell and the schematic of lvq_learn; the last column, with the latch clocked by CMP, comes from the faults check of `.ci/run` at commit cc2b9d0. "Either" marks a column whose trip lies within 2 mV under a code.

| corner | trips, columns 1 to 6 | codes captured | µs into the code, column 1 | POLB | expected | wrong bits | wrong bits, latch clocked by CMP |
|---|---|---|---|---|---|---|---|
| tt | −0.14 to −0.06 mV | 2, 2, 3, 34, 65, 66 | 1.8 | 0 0 1 0 1 0 | 0, then either | 0 | 6 |
| ss_cold | −1.43 to −0.29 mV | 2, 2, 3, 34, 65, 66 | 5.1 | 0 0 1 0 1 0 | 0, then either | 0 | 6 |
| ff_hot | −0.49 to −0.33 mV | 2, 2, 3, 34, 65, 66 | 1.0 | 0 0 1 0 1 0 | 0, then either | 0 | 6 |
| sf | −0.10 to −0.02 mV | 2, 2, 3, 34, 65, 66 | 1.7 | 0 0 1 0 1 0 | 0, then either | 0 | 6 |
| fs | −0.33 to −0.10 mV | 2, 2, 3, 34, 65, 66 | 1.6 | 0 0 1 0 1 0 | 0, then either | 0 | 6 |

The cell 3 mV below code 2 sees 3.3 mV past its trip at that code and decides 1.0 to 5.1 µs into it. The cells on codes lie 0.02 to 1.43 mV under their trip and decide 2.7 to 16.0 µs into the code, at ss_cold late in it, where either bit is right. With the latch clocked by CMP, the fault of section 10, every column is wrong at every corner; in ngspice runs of the tt and sf decks with that netlist, POLB changed when YDA returned to rest in each column.

The bench's code edges take 5 ns and it integrates by Gear with trtol = 1. With edges of 2 µs, at the default trtol of 7 and at 1, with first-order Gear, with reltol 1e-4 and with steps bounded to 0.2 or 0.5 µs, and with edges of 5 ns at the default trtol, the flag or a pair of the latch of a column flipped at an edge of LSB at tt or sf, with no clock and CMP steady, in two to six columns (ngspice runs of 2026-12-21 of the sign-off's decks). A capture run of one mismatch sample, repeated with only its end time changed, flipped in one and not in the other, so the flips are the simulator's (design review D14). The edges of 2 µs had read no wrong bit on the column before the reset on ARM. In the sign-off stage of `.ci/run` at commit cc2b9d0, on a clean clone held to two cores, the bench took 123 to 180 s a corner, 698 s in all; of one run, about 20 s are the reading of the netlist, which grows with the square of the number of columns, and 21 s the nine operating points of the trip search (measured at commit c2647ab).

### 7.6 Capture after ARM

The capture bench runs the start of a conversion whose row is selected as ARM rises, a case that the conversion bench, with its settle of 100 µs after ARM, does not reach. SEL and ARM rise together, YDA rests at 0.4 V through ARM and climbs from code 0 as soon as ARM ends, and LSB switches with the codes, every edge taking 5 ns. Each of two columns is an lvq_learn with four extracted lvq_cell: ARM lasts 2 µs in one and 5 µs in the other. The selected cell holds 0.5078 V, between codes 2 and 3, so the comparator flips in code 3 (LSB 1) while LSB is 0 at rest and in codes 0 and 2, and the other three cells hold 0.8, 1.2 and 1.5 V with their rows off. A column counts when the latch's clock is high at any time from 0.2 µs after ARM rises to the edge of the code in which CMP last rises, or when CMP is low at the end. The own rows refresh_hold_capture_* hold the count at zero at fs, 1.98 V and 85 °C, at fs, 1.62 V and −40 °C and at sf, 1.62 V and −40 °C, nominal and over 20 mismatch samples, where CMP is slowest to fall after ARM.

The counts below come from `signoff run signoff/lvq_column.toml --only spec` of 2026-12-21 on the present column and from `signoff sim` of the same bench of 2026-12-21 on the column of commit 59343dc, before the comparator's reset on ARM; each pair gives the column with ARM of 2 µs and the one with 5 µs.

| condition | before, nominal | before, samples clocked early of 20 | now, nominal | now, samples clocked early of 20 | now, POLB changed with no clock, of 40 columns |
|---|---|---|---|---|---|
| fs, 1.98 V, 85 °C | 0, 0 | 6, 5 | 0, 0 | 0, 0 | 0 |
| fs, 1.62 V, −40 °C | 1, 1 | 16, 11 | 0, 0 | 0, 0 | 0 |
| sf, 1.62 V, −40 °C | 1, 0 | 12, 2 | 0, 0 | 0, 0 | 0 |

Before the reset, CMP stood high when ARM ended in both nominal columns at fs and −40 °C, and the flag then set as CMP fell, before any code. With the reset, CMP reads under 0.1 mV at the end of ARM in every run. A change of POLB while the latch's clock stands low, which no input of the static latch can make, is counted apart as unclocked_changes (design review D14). With edges of 2 µs under the same integration, ngspice made such changes in 1, 2 and 11 of the 40 sampled columns at the three conditions (`signoff sim` of the bench on 2026-12-21); with the edges of 5 ns it made none.

### 7.7 Timing of a cycle

The rows hold for the timing below, as the benches apply it. A learning cycle selects the row, raises ARM, lets the comparator settle, latches NOT CMP at STROBE and pumps. A refresh cycle selects the row, raises ARM, climbs the staircase of codes and pumps once YDA has returned to rest.

| phase | value | bench |
|---|---|---|
| SEL | high when ARM rises, or rising with ARM | learn, conversion; capture |
| ARM | 2 to 5 µs, at least 0.1 µs | capture, learn, conversion; arm study (section 7) |
| settle from the end of ARM to STROBE, learning | 100 µs | learn |
| STROBE, and its gap to the pump strobe | 5 µs and 10 µs | learn |
| settle from the end of ARM to code 0, refresh | 100 µs, or none with the codes at once | conversion; capture |
| code step, refresh | 68 codes of 20 µs, edges of 5 ns | conversion, capture |
| decision after a code edge, 2 mV past the trip | within 10 µs, half a code | delay |
| pump strobe, SN high and SPB low | 1 ms in learning, 300 µs from 20 µs after YDA's return to rest | learn, step, update; conversion |
| edges of SN and SPB | 2 ns to 1 µs | update; step, learn, conversion |
| strobes of one cell | 1.1 ms apart, or 2 µs between two strobes | update; update at a cycle of 1.002 ms (section 9) |
| reading of y after the pump | 90 µs, when y has stopped moving | step, learn |

## 8. Predictions

`make predict` solves again, writes the solved sizes with copies of the cells into its run folder and simulates those, and holds each prediction against an independent ngspice run within 25 % (design review T6). A row that disagrees fails as "row NAME disagrees", and one that the solver could not predict, as after a look-up outside a table, as "row NAME not predicted". The results of `make predict` of 2026-12-21 on the present design are given below, with the steps in mV at y = 0.6, 1.0 and 1.4 V.

| prediction | predicted | run | ratio |
|---|---|---|---|
| up step at tt | 4.02 / 3.95 / 3.89 | 3.98 / 3.94 / 3.83 (step bench) | 1.004 to 1.017 |
| down step at tt | 3.86 / 3.97 / 4.06 | 3.82 / 3.92 / 3.95 (step bench) | 1.010 to 1.028 |
| up step at ss_cold | 3.55 / 3.49 / 3.40 | 3.53 / 3.48 / 3.36 (step bench) | 1.004 to 1.012 |
| down step at ss_cold | 3.42 / 3.52 / 3.66 | 3.40 / 3.50 / 3.54 (step bench) | 1.007 to 1.035 |
| up step at ff_hot | 4.61 / 4.49 / 4.44 | 4.50 / 4.46 / 4.35 (step bench) | 1.007 to 1.024 |
| down step at ff_hot | 4.39 / 4.52 / 4.61 | 4.35 / 4.45 / 4.47 (step bench) | 1.010 to 1.030 |
| σ of the asymmetry | 6.58 % | 6.93 % (step bench, 100 samples) | 0.949 |
| kT/C noise of the store | 71.4 µV | 71.3 µV (.noise of the store and its off pump) | 1.002 |
| offset σ of pair and load | 1.82 mV | 1.84 mV (Monte Carlo of the stage, 100 samples) | 0.987 |
| offset σ of the budget at tt | 2.50 / 2.41 / 2.37 at y = 0.5 / 1.0 / 1.5 V | 2.43 / 2.35 / 2.30 (offset bench, 40 samples) | 1.028 to 1.029 |
| decision at 2 mV, ss_cold, y = 1.0 V, up | 5.67 µs | 6.91 µs (delay bench) | 0.819 |
| decision at 2 mV, ss_cold, y = 1.0 V, down | 6.80 µs | 8.26 µs (delay bench) | 0.823 |

The up step at tt and y = 1.0 V is the one on which the solver centres the up master, so its row is marked as tuned on and its agreement is not independent. The σ of the asymmetry from 100 samples is known to about ±7 %. The offset rows and the decision rows are those of the present comparator (section 7.4).

Each step is predicted from the source current of the tables less the leak of the blocked path during the strobe, over the store as the step sees it: the MiM of the corner's passive corner and the 52 fF of gates on y that the store bench measures at tt (section 4). The blocked path's node starts every strobe from its park level and, though it shares charge with the node between the switches and drifts, stays where its source is off: at ff_hot DA falls from 1.75 to 0.89 V and UA rises to 0.74 V and falls to 0.16 V over the strobe (update bench on the schematic cells, 2026-12-21). Its leak is therefore read from an operating point of the cell with its strobes off and its park switches on, 0.07 pA at most over the corners (design review D5); an operating point with the strobes on lets that node settle where its source conducts, and with its 1.0 to 1.1 pA the up step at ff_hot was predicted 30 % under the run. The prediction check and the step rows have four faults planted against them (section 10).

## 9. Sign-off figures

The figures of the extracted cells are given below. The benches are fed by the column's own bias from lvq_learn, which runs on its schematic until it is drawn, so the figures are met on the schematic. They come from the sign-off stage of `.ci/run` at commit 9dcc750, whose figures other than the droop equal those of `signoff run signoff/lvq_column.toml` of 2026-12-21 on the same design.

Two benches read the step. The step bench gives each of three cells one up and one down pulse of 1 ms from rest, with SN and SPB edges of 1 µs, at y = 0.6, 1.0 and 1.4 V, and reads y 90 µs after each pulse. The update bench drives SN and SPB with edges of 2 ns, at y = 0.5 and 1.5 V. Its single update is read 3.4 ms after the pulse, and its three repeated updates of one cell, 1.1 ms apart, are each read just before the next strobe and the last 1.2 ms after its pulse; every step is less the drift of a held twin of the same POLB over the same time. The first repeated update, read 0.1 ms after its pulse, agrees with the single update, read 3.4 ms after, within 0.01 mV at every corner and level but ss_cold at y = 1.5 V, where it differs by 0.03 mV with the drift of that level (section 4), so y has stopped moving by then. The step figures of the step bench are given below, each a range over its three levels.

| corner | up step | down step | limit |
|---|---|---|---|
| tt | 3.61 to 3.74 mV | 3.57 to 3.69 mV | 1 to 10 mV |
| ss_cold | 3.18 to 3.34 mV | 3.20 to 3.34 mV | 1 to 10 mV |
| ff_hot | 4.07 to 4.20 mV | 4.03 to 4.14 mV | 1 to 10 mV |
| sf | 3.61 to 3.74 mV | 3.58 to 3.71 mV | 1 to 10 mV |
| fs | 3.61 to 3.74 mV | 3.55 to 3.68 mV | 1 to 10 mV |

The figures of the update bench are given below, at y = 0.5 / 1.5 V.

| corner | single up | single down | single asymmetry | worst of three repeated |
|---|---|---|---|---|
| tt | 3.80 / 3.63 mV | 3.54 / 3.70 mV | 7.14 / 1.72 % | 7.18 / 4.41 % |
| ss_cold | 3.37 / 3.19 mV | 3.16 / 3.30 mV | 6.48 / 3.39 % | 6.47 / 5.20 % |
| ff_hot | 4.26 / 4.11 mV | 3.97 / 4.13 mV | 7.17 / 0.32 % | 7.15 / 3.73 % |
| sf | 3.80 / 3.63 mV | 3.54 / 3.71 mV | 6.86 / 1.99 % | 6.90 / 4.85 % |
| fs | 3.80 / 3.64 mV | 3.53 / 3.69 mV | 7.40 / 1.45 % | 7.41 / 3.95 % |

The other figures are given below.

| figure | value | limit |
|---|---|---|
| asymmetry of the step bench, worst of 40 samples at tt | 22.53 % | 30 % |
| asymmetry of one update, worst of 40 samples at ff_hot | 20.04 % | 30 % (own row) |
| asymmetry of repeated updates, worst of 40 samples at ff_hot | 18.94 % | 30 % (own row) |
| droop at 85 °C, worst corner | 0.107 mV/ms (ss, y = 1.5 V) | 5 mV/ms (stretch) |
| change of y at a POLB edge | 0.003 to 0.008 mV | 1 mV (own row) |
| cell area | 539.24 µm² | 600 µm² |

The figures hold for SN and SPB edges from 2 ns to 1 µs and for strobes of one cell 1.1 ms apart, the learning cycle, as the benches apply them. Two strobes may follow 2 µs apart: with the update bench's cycle cut to 1.002 ms the repeated updates read at most 7.1 % of asymmetry and steps of 3.15 to 4.26 mV at tt, ss_cold and ff_hot (`signoff sim signoff/lvq_column.toml update --corner CORNER --samples 0 --at tcyc=1.002m` of 2026-12-21). At ss_cold, 40 samples of the update bench read 23.56 % for one update and 22.47 % for repeated updates at worst (`signoff sim signoff/lvq_column.toml update --corner ss_cold --samples 40` of 2026-12-21). The worst of 40 samples of the step bench, 22.53 %, lies at the solver's expected worst of 22.5 %. The pump bias is 18,668 µm² (sign-off run's figure lvq_pumpbias.area_um2), three times its area with masters of 8 µm, since its master units are twice as long and about twice as many.

## 10. Faults

Seven faults are planted by the sign-off run against these parts. Each is a patch in tests/faults/, which `tclsh tests/faults/generate.tcl` writes again after a change of the sizes or the layout, except the two of the column's netlist, written with diff. The results come from the faults check of `.ci/run` at commit 9dcc750, and the steps under the open park switches from `signoff sim signoff/lvq_column.toml update --corner ff_hot` of 2026-12-21 on the patched layout.

| fault | patch | must fail | result |
|---|---|---|---|
| up source W doubled | pump_p_w of the sizing file | spec:step_asymmetry | caught: 82.9 to 110.0 % over the 40 samples |
| MiM top contact opened | the store's via3 left out of the layout script | spec:step_up | caught: up step −43.6 to −9.9 mV |
| gm/ID swapped for ID/gm | the look-up | `make predict`, "row asymmetry sigma % disagrees" | caught |
| comparator pair L cut | cmp_pair_l of the sizing file cut from 1.5 to 0.35 µm | spec:offset | caught: σ 4.34 mV |
| capture flag bypassed | the latch clocked by CMP in refresh, as before the flag | spec:refresh_hold_conversion | caught: 5 or 6 wrong bits at every corner |
| comparator reset removed | the two devices that hold OUT low and O2 high during ARM left out | spec:refresh_hold_capture_fs_cold | caught: 2 columns clocked early at fs, 1.62 V and −40 °C |
| park switches open | the contacts that join the park switches to UA and DA left out of the layout script | spec:step_update_repeated | caught: 39.2 % at ff_hot, up 6.64 mV and down 4.46 mV in the first repeated update at y = 0.5 V |

Each fault turns a row met on the schematic into one missed on the schematic. Under the open park switches the inner nodes float between strobes and the charge left on them after a strobe reaches y through the sources, so at ff_hot the settled steps grow to 4.5 to 6.6 mV and the up step outgrows the down step in a run of updates; over 40 samples the repeated updates read 48.3 % at worst.

Y is labelled on the island, the devices' side of the via3 (design review T8), so under the opened contact the bench drives and reads the node that the devices see, which keeps only its gates and wiring. The detached top plate is then a floating node, and ngspice's operating point finds the matrix singular there and falls back to gmin stepping, so the step bench reads one step at every level of a corner, and the up step is negative.

The gm/ID fault is judged on the text "row asymmetry sigma % disagrees", which only that row's disagreement prints; a look-up outside a table prints "row asymmetry sigma % not predicted" (design review T6, test predict-2.3a).

## 11. Run time

CI runs `make test`, whose stages are timed on a clean clone held to two cores with `taskset -c 0,1`. The stage times at commit cc2b9d0 (the comparator's reset on ARM and the capture bench) and at commit 9dcc750 (the park switches and the update bench) are given below in seconds, against the budgets of the plan.

| stage | commit cc2b9d0 | commit 9dcc750 | budget |
|---|---|---|---|
| characterisation and Pelgrom fits | 200 | 167 | 360 |
| tcltest suite | 133 | 96 | 180 |
| sizing | 115 | 53 | |
| netlists and layouts | 22 | 16 | 180 |
| prediction check | 405 | 276 | |
| sign-off run, faults included | 2,119 | 2,192 | 2,700 |
| leak check | 0 | 0 | |
| whole run | 2,994 | 2,800 | 3,600 |

The sizing now runs one store round where it ran two, since the leak bound holds on the first side. The time of each bench's runs in the sign-off run, summed from the timestamps of their files, and of each fault, from its first to its last file, is given below in seconds.

| bench or fault | runs | commit cc2b9d0 | commit 9dcc750 |
|---|---|---|---|
| step | 45 | 267 | 189 |
| droop | 5 | 8 | 8 |
| distance | 45 | 181 | 138 |
| offset | 40 | 131 | 85 |
| learn | 5 | 26 | 22 |
| bias | 5 | 10 | 9 |
| delay | 5 | 71 | 52 |
| conversion | 5 | 698 | 442 |
| capture | 63 | 848 | 655 |
| update | 45 | | 715 |
| fault up_source_w_doubled | | 254 | 288 |
| fault gmid_swapped | | 359 | 315 |
| fault comparator_pair_l_cut | | 129 | 129 |
| fault mim_top_contact_open | | 52 | 26 |
| fault capture_flag_bypassed | | 548 | 577 |
| fault comparator_reset_removed | | 11 | 11 |
| fault pump_park_open | | | 90 |

At commit 9dcc750 the run ended in 2,800 s, within the budget of 3,600 s, with 1,166 s of spec and 1,024 s of faults, seven of seven caught. The update bench runs 45 times, 16 s a run on one core: once at each corner and 40 samples at ff_hot. Its fault runs the nominal row alone, 90 s. The machine of the two runs differs, and the characterisation, whose code did not change, took 167 s where it took 200 s, so the two columns compare only roughly.

The distance bench runs each of its two sweeps once for all three cells, and the step, droop and distance benches take the column's bias from lvq_learn's schematic, which carries the pump bias as 31 devices with m where the extracted pump bias has 814 transistors. That time returns when lvq_learn is drawn and extracted. The crc32 that each table file carries lets the look-up take the tables of the length axis without reading every value again (characterisation report, section 2).
