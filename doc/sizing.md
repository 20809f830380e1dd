# Sizing of the template cell, pump bias and column circuit

## 1. Design

The template cell stores y on a cap_mim_m3_1 and moves it in steps of one 1 ms pump pulse. The down source is an nfet on VBN and the up source a pfet on VBP, each fed from a diode-connected master in lvq_pumpbias that mirrors a 1 nA reference down to about 3.5 pA. `mapgm size` solves every size of the pump, the store and the comparator front end from the device tables and Pelgrom fits of `make char`, the design inputs in spice/lvq_design.tcl and the locked specification, and writes spice/lvq_sizes.spice. `make size` fails when the committed sizing file differs from the solver's output.

The solver's figures of sections 2 to 5 come from `make size` of 2026-12-20 at commit 1cefef7, which the solver gives again after the column circuit's sizes were added to the design inputs; the predictions of section 8 from `make predict` of 2026-12-20 with the column circuit; the distance figures of section 6 from `signoff run signoff/lvq_column.toml` at commit fd92e11; the column circuit's figures of section 7 from the runs named there. The sign-off figures come from `signoff run signoff/lvq_column.toml` at the same commit (after) and from the sign-off stage of `.ci/run` at commit 64f3433 on 2026-12-19 (before, the first-cut sizes).

## 2. Solved sizes

The sizes that the solver chose are given below beside the first cut.

| size | first cut | solved | rule |
|---|---|---|---|
| store | 20 × 20 µm | 20.7 × 20.7 µm | noise and the leak of four cycles (section 4) |
| down source | 0.6 / 16 µm | 0.96 / 16 µm | ID/W at the chosen gate voltage |
| down master | 132 units of 0.6 / 8 µm | 163 units of 0.96 / 8 µm | reference at the same gate voltage |
| up source | 2 / 16 µm | 1.27 / 16 µm | ID/W at the chosen gate voltage |
| up master | 121 units of 2 / 8 µm | 152 units of 1.27 / 8 µm | centred on the down step in the step bench |
| drain on y, down and up source | 0.75 and 0.29 µm | 0.29 and 0.85 µm | hold leak centred on zero at ff_hot |
| select switch | 2 / 0.15 µm | 8 / 0.15 µm | offset at ss_cold and y = 1.5 V (design review D4) |

The source lengths of 16 µm, the master length of 8 µm and the switch sizes are design inputs. Transistor widths are rounded to 0.01 µm, the step in which the kit's generators draw them, and every other size to the 0.005 µm grid.

## 3. Pump

The pump current is the aim of 4 mV times the store's capacitance at tt, from the kit's MiM model, over the 1 ms pulse. For each path the solver steps the sources' gate voltage in 5 mV steps. At each gate voltage the source's width follows from ID/W at y = 1.0 V, and the master's unit count from the reference current at the same gate voltage, both with the body bias of the down rail for the nfets. A gate voltage is kept only if the source fits the stack (1 µm for the nfet, 2 µm for the pfet) and the master keeps 4·UT of gate at ff_hot. Of the pairs of gate voltages whose expected asymmetry holds, the one with the least master area is taken.

The asymmetry is taken in two parts. The systematic part over y = 0.5 to 1.5 V is the integral of gds/ID of each source over its drain voltage, with up and down equal at 1.0 V. The mismatch part is σ(ΔI/I) = (gm/ID)·√(σVT,source² + σVT,master²) for each path, and the two paths add in quadrature. The expected worst of 40 samples is then held within 80 % of the 30 % limit.

The solver's pump figures are given below.

| figure | down | up |
|---|---|---|
| gate voltage at tt | 0.275 V | 0.565 V |
| master gate at ff_hot, 4·UT needed | 164 mV | 412 mV |
| σ(ΔI/I) from mismatch | 3.40 % | 3.58 % |

The systematic asymmetry is 12.6 %, 0 and −10.7 % at 0.5, 1.0 and 1.5 V, the mismatch σ of the asymmetry is 4.94 %, and the expected worst of 40 samples is 23.9 % against the 24 % allowed.

The tables give the mirror's DC current within 2 % of a direct operating point of the drawn widths. The step bench on the schematic, however, gave an up step 5 % above the down step at 1.0 V with the units from the tables, because the strobe edges move charge as well. The solver therefore runs the step bench at tt and sets the up master's units until both steps at 1.0 V agree within 1 %. It took two runs, from 145 to 152 units.

## 4. Store

The store must hold two bounds. C ≥ kT/σ² with a noise budget of σ = 0.1 mV, a tenth of the smallest step allowed, gives 494 fF at 85 °C. C ≥ Q_leak/(μ/3) holds the leak between two updates of a cell under a third of a step. Four cells share one comparator, so Q_leak is the hold leak of four full update cycles at ff_hot, each of 50 µs of selection, 68 codes of 20 µs and the 1 ms pulse, 9.64 ms in all (design review S2).

The hold leak comes from an operating point of the cell at ff_hot, in both POLB states and at y = 0.5, 1.0 and 1.5 V. The n+ drain of the down source on y leaks y down and the p+ drain of the up source leaks it up, so the solver lengthens the one that opposes the net leak until the leak of the six cases is centred on zero. The part that depends on POLB stays, and is the worst that remains.

The store figures are given below.

| figure | value |
|---|---|
| worst hold leak at ff_hot, after centring | 0.119 pA (POLB high, y = 0.5 V) |
| Q_leak over four cycles | 1.15 fC |
| store needed, leak bound | 861 fF |
| store drawn, kit model at tt | 869 fF (20.7 × 20.7 µm) |

A store of 20 × 20 µm fell short by 6 %, so the solver grew the side in steps of 0.1 µm and sized the pump again for each store.

## 5. Comparator front end

The comparator pair and load are sized now and drawn with the column circuit. One budget of 2.6 mV σ covers the readout follower, the replica follower, both follower sinks, the pfet_01v8_lvt pair and the nfet load, each referred to the stored y through gm/ID at its operating point and through the followers' gain. The followers' levels with body bias come from an operating point of the front end at each corner. The terms at the worst point, ss_cold and y = 0.5 V, are given below in mV σ.

| readout | replica | readout sink | replica sink | pair | load | total |
|---|---|---|---|---|---|---|
| 0.89 | 0.63 | 0.56 | 0.40 | 1.96 | 1.00 | 2.55 |

The pair dominates. It is 52.62 / 1.5 µm per side, with its n-well on VDD, on a 100 nA tail of pfet_01v8 40 / 1 µm, over an nfet load of 60 / 1 µm. Every device keeps at least 4·UT of drain-source voltage beyond its saturation voltage at y = 0.5 and 1.5 V at every corner. The narrowest margins are 22 mV for both follower sinks at ss_cold and y = 0.5 V, 38 mV for the tail at ss_cold and y = 1.5 V, and 61 mV for the pair at fs and y = 0.5 V.

## 6. Distance stage

Each cell adds a distance between x and y to two row wires, which the row sense holds at 0.3 V (a bench source in this release). Two nfet followers in parallel give SMAX ≈ max(x, y) − VGS and two in series give SMIN ≈ min(x, y) − VGS. A pfet_01v8_lvt pair with its gates on SMIN and SMAX and its drains on ZP and ZN splits a tail current between the wires, so z = I(ZP) − I(ZN) follows SMAX − SMIN and not the level at which both sit. The pair's n-well is on VDD. The min branch's sink is a quarter of the max branch's, so that SMAX and SMIN meet at x = y and the pair is balanced there (design review R4). The pair's own mismatch then shifts z but not the place of its minimum.

The sizes are design inputs and are given below.

| device | size | current at tt |
|---|---|---|
| followers, four | 2 / 2 µm | 100 pA (max branch), 25 pA (min branch) |
| sinks | 1 / 4 µm, four units and one | 25 pA a unit |
| tail | pfet_01v8 2 / 4 µm | 14.4 nA |
| pair | pfet_01v8_lvt 4 / 2 µm each | |

The bias is made in lvq_pumpbias from one reference current of 1 nA fed into VBF. A master of 40 sink units sets VBF, a copy of 40 units draws the same current through twenty tail devices in series, and that chain sets VBT. The chain carries the tail 14 times rather than twenty times its current, because a long stack in weak inversion does not divide like one device.

The tables ruled out the two other forms that the plan names. A MOS form of the reference's output conductance has nfet_01v8 at L = 4 µm in weak inversion give gds/ID of 0.12 V⁻¹ at VDS = 0.9 V and tt, so a 0.1 V distance moves 1.2 % of the standing current while the mismatch of two such devices, (gm/ID)·σVT ≈ 6 %, refers to about 0.5 V at the input; and the follower outputs fall to about 0.1 V at y = 0.5 V, where gds/ID of the same device at VDS = 0.2 V is 0.45 to 0.55 V⁻¹ over the corners, four times its value in saturation. A resistor-degenerated stage at these currents needs about 10 MΩ, thousands of squares of xhigh_po. The tail of the pair chosen is pfet_01v8 at L = 4 µm, whose gds/ID in saturation is 0.03 to 0.05 V⁻¹ over the corners, so the tail moves by a few percent over the range of levels.

The figures of the extracted cells at each corner are given below, each at y = 0.5 / 1.0 / 1.5 V. The slopes are secants from x = y to x = y ± 0.1 V.

| corner | minimum at x − y (mV) | z at +0.1 V (nA) | z at +0.3 V (nA) | slope right (nA/V) | slope left (nA/V) | level ratio, x above / below | row of 16 cells (µA) |
|---|---|---|---|---|---|---|---|
| tt | −3.0 / −1.8 / −0.5 | 7.53 / 7.56 / 7.40 | 14.4 / 14.3 / 14.2 | 72 / 73 / 73 | 62 / 67 / 69 | 0.98 / 1.06 | 0.233 to 0.235 |
| ss_cold | −3.7 / −2.4 / −1.1 | 8.34 / 8.42 / 8.20 | 13.8 / 13.7 / 13.4 | 79 / 81 / 80 | 68 / 74 / 77 | 0.98 / 1.09 | 0.222 to 0.224 |
| ff_hot | −2.0 / −0.8 / +0.4 | 7.23 / 7.22 / 7.04 | 15.7 / 15.7 / 15.6 | 67 / 68 / 68 | 59 / 62 / 65 | 0.97 / 1.05 | 0.261 to 0.263 |
| sf | −2.9 / −1.7 / −0.4 | 7.63 / 7.64 / 7.44 | 14.4 / 14.3 / 14.1 | 73 / 74 / 73 | 64 / 68 / 70 | 0.97 / 1.05 | 0.233 to 0.235 |
| fs | −3.1 / −1.8 / −0.6 | 7.41 / 7.46 / 7.33 | 14.4 / 14.3 / 14.2 | 71 / 72 / 72 | 61 / 65 / 68 | 0.99 / 1.07 | 0.233 to 0.235 |

Over 40 mismatch samples at tt the minimum lies from −6.8 to +2.4 mV from y, against ±15 mV. The equivalent input offset of one cell, σ of z at x = y over the 40 samples divided by the mean slope at y = 1.0 V, is 12.2 mV. That is the offset the winner-take-all of the next release must allow for in each component, and it is set by the pair (4 / 2 µm of pfet_01v8_lvt at 9.8 mV·µm).

The level ratio stays within 0.97 to 1.09 against the limit of 0.8 to 1.25. What is left of it comes from the followers, whose gain falls with level through their body bias. The distance itself is compressed: z at 0.3 V is 1.9 times z at 0.1 V, not three times, because the pair is in weak inversion and runs out of tail current beyond about 0.2 V. A row's sum is therefore a compressed L1 distance.

The slope is held against a hand calculation from the tables in the test distance-3.1. The followers are solved from the tables with their body bias, and z = I_tail·tanh((gm/ID)·(SMAX − SMIN)/2) with gm/ID of the pair at balance. At tt and y = 1.0 V it gives 72.7 nA/V against 73.2 nA/V from the distance bench on the schematic, for the bench's tail of 14.4 nA.

## 7. Column circuit

lvq_learn in spice/lvq_learn.spice is the column's learn and refresh circuit, with the sizes of `mapgm size`. Its schematic is simulated in the sign-off run with the extracted lvq_cell; its layout follows in its own issue. It holds the parts below, in the order in which a decision passes through them.

| part | devices | size |
|---|---|---|
| reference select | transmission gates on LEARN for x and YDA | 0.42 / 0.15 µm each |
| replica follower | readout device at twice the cell's current, with two always-on select units | 8 fingers of 5 / 1 µm, 2 × 8 / 0.15 µm |
| follower sinks | RD and the replica output, on NB | 2 and 4 units of 4 / 4 µm |
| ARM discharge | RD, and the replica output with one switch for each select unit | 0.42 / 0.5 µm |
| comparator | pfet_01v8_lvt pair, its n-well on VDD, nfet mirror load, pfet tail on PB | 52.62 / 1.5, 60 / 1 and 40 / 1 µm |
| gain stage | nfet on the pair's output at the load's current density, pfet load on PB | 12 / 1 and 4 / 1 µm |
| output and logic | inverters, clock and data selects, six-NAND latch with ARM as preset | 0.42 and 0.84 / 0.15 µm |
| VBF reference | two sink units into a pfet mirror, into the diode of lvq_pumpbias | 4 / 4 and 2 / 4 µm |
| PTAT bias | two pnp_05v5 at 1:8, lvt core mirror and nfets, lvt nfet resistor with its gate on VDD, start-up | see below |

The pair's output swings only up to its common source, near 0.4 V at y = 0.5 V, so a gain stage at the load's current density sits between the pair and the output inverter and trips where the pair balances. In learning the latch samples NOT CMP at STROBE; in refresh it captures LSB when CMP rises. The latch is edge-triggered and built of six NAND gates, so a slow edge of CMP in refresh cannot corrupt it, and ARM presets POLB high, a down step.

The PTAT core puts UT·ln 8 across an nfet_01v8_lvt of 0.42 / 20 µm with its gate on VDD. Its mirror is 20 units of pfet_01v8_lvt 1 / 2 µm and its nfets lvt 20 / 2 µm, because with standard devices the core had no headroom at ss_cold (design review D6). One mirror unit feeds the grounded diode NB of 16 sink units; a copy of 16 units feeds the standard pfet diode PB of 4 / 1 µm, which the tail and the gain load mirror. The start-up senses a copy of the core current (design review D7). The bias of the ptat study of doc/studies/run.sh (output of 2026-12-20), read 450 µs after a ramp from a dead supply, is given below.

| corner | comparator tail | sink unit | supply of the bias | tail at 99 % after |
|---|---|---|---|---|
| tt | 78.6 nA | 0.71 nA | 456 nA | 63 µs |
| ss, −40 °C, 1.62 V | 20.1 nA | 0.19 nA | 132 nA | 212 µs |
| ff, 85 °C, 1.98 V | 158 nA | 1.36 nA | 912 nA | 36 µs |
| sf | 82.1 nA | 0.71 nA | 464 nA | 60 µs |
| fs | 76.4 nA | 0.71 nA | 452 nA | 65 µs |

At tt the tail is 79 nA against the 100 nA of the offset budget and the readout sink 1.41 nA against its 1 nA; both followers and their sinks scale together, and the offset predicted with the budget's currents lies within 3 % of the bench (section 7.1). The MOS resistor follows the supply and the temperature, so the currents span a factor of eight over the corners (design review D8), and the timing of the benches is set at ss_cold. There RD and the replica output come within 1 mV of their final values 38 and 26 µs after ARM, and the trip lags a ramp by about 23 µs at tt. The bias bench starts the column with one cell from a dead supply: in `signoff sim signoff/lvq_column.toml bias` of 2026-12-20 it draws 1.28 µA at tt, sf and fs, 0.74 µA at ss_cold and 2.31 µA at ff_hot, and 4 ms after the ramp its supply current lies within 0.02 % of the operating point at full supply at every corner. ARM at the end of the ramp presets the latch (design review D10).

### 7.1 Offset

The offset bench ramps x from y − 20 mV to y + 20 mV at 10 mV/ms in learning mode, at y = 0.5, 1.0 and 1.5 V, and prints the trip point less y at each level. The locked row takes one value a sample, so the bench prints the level with the largest offset of each sample as offset_mv, and three own rows hold each level's σ. The figures below come from `signoff run signoff/lvq_column.toml` of 2026-12-20 at tt, 40 mismatch samples, on the schematic of lvq_learn with the extracted lvq_cell.

| y | σ | mean | least and greatest | limit of σ |
|---|---|---|---|---|
| 0.5 V | 2.16 mV | 0.89 mV | −3.23 to +6.70 mV | 3 mV |
| 1.0 V | 2.07 mV | 0.84 mV | −3.09 to +6.40 mV | 3 mV |
| 1.5 V | 2.02 mV | 0.82 mV | −2.99 to +6.30 mV | 3 mV |
| worst level of each sample | 2.16 mV | 0.89 mV | −3.23 to +6.70 mV | 3 mV (locked row) |

The sign-off run draws mismatch at tt only. The same 40 samples at each corner, from `signoff sim signoff/lvq_column.toml offset --corner CORNER --samples 40` of 2026-12-20 on the same cells, give the σ and mean below, in mV at y = 0.5 / 1.0 / 1.5 V.

| corner | σ | mean | σ of the worst level of each sample |
|---|---|---|---|
| tt | 2.16 / 2.07 / 2.02 | 0.89 / 0.84 / 0.82 | 2.16 |
| ss_cold | 2.20 / 2.09 / 2.16 | 0.94 / 0.88 / −0.06 | 2.56 |
| ff_hot | 2.13 / 2.06 / 2.01 | 0.34 / 0.34 / 0.40 | 2.13 |
| sf | 2.18 / 2.08 / 2.03 | 0.84 / 0.80 / 0.79 | 2.18 |
| fs | 2.14 / 2.07 / 2.02 | 1.12 / 0.88 / 0.85 | 2.19 |

At ss_cold and y = 1.5 V the mean falls by 0.9 mV, where the tail has least headroom. There the level of largest offset changes from sample to sample, so the σ of the worst level exceeds that of each level.

`make predict` holds the predicted σ of the whole budget at tt against a Monte Carlo of the same bench on the schematic cells, 40 samples, and checks the ramp against a DC search of one sample: the search deck keeps the bench's devices in their order, so the seed draws the same sample, holds ARM low and y at each level, and halves a window of ±20 mV on x sixteen times by operating points until CMP crosses half the supply. A ramp read on the wrong edge or in the wrong sense differs from the search by far more than the 0.5 mV allowed. These runs are the longest of the check, so they follow only when the other predictions hold; otherwise the check fails and says that they were not run. The figures of `make predict` of 2026-12-20 are given below.

| y | predicted σ at tt | σ of the bench, 40 samples | ratio | mean of the bench | ramp, seed 1 | search, seed 1 | difference |
|---|---|---|---|---|---|---|---|
| 0.5 V | 2.50 mV | 2.44 mV | 1.024 | 1.02 mV | −0.813 mV | −1.032 mV | 0.218 mV |
| 1.0 V | 2.42 mV | 2.36 mV | 1.024 | 0.97 mV | −0.810 mV | −1.042 mV | 0.231 mV |
| 1.5 V | 2.37 mV | 2.32 mV | 1.025 | 0.95 mV | −0.803 mV | −1.035 mV | 0.232 mV |

The difference of ramp and search is the ramp's lag, 23 µs at 10 mV/ms. The schematic cell and the extracted one draw different samples, since extraction renumbers the devices, which is within the spread of a σ from 40 samples (±11 %).

### 7.2 Learning step in the column

The learn bench runs one learning cycle in two columns, each of one cell and its lvq_learn: x is 20 mV above y = 1.0 V in one and 20 mV below in the other. ARM, a settle of 100 µs, STROBE, and a 1 ms pump strobe follow, and y is read with the row selected before and 90 µs after the pump. The bench integrates by Gear, because the trapezoidal rule flipped the latch with no clock edge in a refresh study (design review D11). The figures of the extracted cell from `signoff sim signoff/lvq_column.toml learn` of 2026-12-20 are given below.

| corner | step, x above y | step, x below y | POLB at STROBE and at the pump's end, x above | the same, x below | shift of y at select and ARM |
|---|---|---|---|---|---|
| tt | +3.58 mV | −3.33 mV | 0, 0 | 1, 1 | −1.88 / −2.03 mV |
| ss_cold | +2.97 mV | −3.16 mV | 0, 0 | 1, 1 | −1.68 / −1.74 mV |
| ff_hot | +3.26 mV | −3.55 mV | 0, 0 | 1, 1 | −1.16 / −1.29 mV |
| sf | +3.50 mV | −3.43 mV | 0, 0 | 1, 1 | −1.61 / −1.71 mV |
| fs | +3.37 mV | −3.39 mV | 0, 0 | 1, 1 | −2.07 / −2.19 mV |

Every cell steps with the sign of x − y and no POLB changes between STROBE and the pump's end, at every corner. Selecting the row and ARM move y down by 1.2 to 2.2 mV while the row is selected (design review D9). The learn rows are stretch rows until lvq_learn is drawn, because the pending list holds only the locked rows and tool rows.

## 8. Predictions

`make predict` solves again and holds each prediction against an independent ngspice run within 25 %. The results of `make predict` of 2026-12-20 are given below, with the steps in mV at y = 0.6, 1.0 and 1.4 V.

| prediction | predicted | run | ratio |
|---|---|---|---|
| up step at tt | 3.83 / 3.79 / 3.75 | 3.58 / 3.56 / 3.49 (step bench) | 1.065 to 1.075 |
| down step at tt | 3.72 / 4.01 / 4.28 | 3.29 / 3.56 / 3.78 (step bench) | 1.126 to 1.132 |
| up step at ss_cold | 3.40 / 3.36 / 3.29 | 3.22 / 3.19 / 3.12 (step bench) | 1.054 to 1.057 |
| down step at ss_cold | 3.29 / 3.57 / 3.84 | 2.97 / 3.24 / 3.47 (step bench) | 1.102 to 1.109 |
| up step at ff_hot | 3.13 / 3.09 / 3.06 | 3.57 / 3.54 / 3.45 (step bench) | 0.873 to 0.887 |
| down step at ff_hot | 2.92 / 3.25 / 3.54 | 3.06 / 3.34 / 3.55 (step bench) | 0.957 to 0.997 |
| σ of the asymmetry | 4.94 % | 4.70 % (step bench, 100 samples) | 1.052 |
| kT/C noise of the store | 69.0 µV | 69.0 µV (.noise of the store and its off pump) | 1.001 |
| offset σ of pair and load | 1.72 mV | 1.78 mV (Monte Carlo of the stage, 100 samples) | 0.964 |
| offset σ of the budget at tt | 2.50 / 2.42 / 2.37 at y = 0.5 / 1.0 / 1.5 V | 2.44 / 2.36 / 2.32 (offset bench, 40 samples) | 1.024 to 1.025 |

Each step is predicted from the source current of the tables less the leak of the blocked path during the strobe, which an operating point gives at each corner. At ff_hot that leak is 0.85 to 1.0 pA in the schematic (design review D5), and the schematic's wiring-free store is slightly smaller than the drawn one, which is why the tt and ss_cold predictions lie high. The prediction check has three faults planted against it and the step rows (section 10).

## 9. Sign-off figures

The figures of the extracted cells before and after the sizing are given below, each a range over y = 0.6, 1.0 and 1.4 V.

| figure | before (first cut) | after (solved) | limit |
|---|---|---|---|
| up step, tt | 4.50 to 4.54 mV | 3.34 to 3.39 mV | 1 to 10 mV |
| down step, tt | 4.25 to 4.49 mV | 3.11 to 3.60 mV | 1 to 10 mV |
| up step, ss_cold | 4.07 to 4.08 mV | 2.99 to 3.06 mV | 1 to 10 mV |
| down step, ss_cold | 3.81 to 4.00 mV | 2.87 to 3.37 mV | 1 to 10 mV |
| up step, ff_hot | 4.80 to 4.84 mV | 3.86 to 3.93 mV | 1 to 10 mV |
| down step, ff_hot | 4.71 to 4.99 mV | 3.30 to 3.78 mV | 1 to 10 mV |
| asymmetry, worst of 40 samples | 21.28 % | 22.34 % | 30 % |
| droop at 85 °C | 0.137 mV/ms | 0.204 mV/ms | 5 mV/ms (stretch) |
| change of y at a POLB edge | 0.23 mV | 0.20 mV | 1 mV (own row) |
| cell area | 528.56 µm² | 528.16 µm² | 600 µm² |

The steps are lower than before because the solver aims at 4 mV on the MiM alone, while the extracted cell adds some 50 fF of wiring on y. The asymmetry is close to the first cut's, with sources of smaller area and a pump centred by the bench, and it lies 7.7 points under the limit.

## 10. Faults

Four faults are planted by the sign-off run against these parts. Each is a patch in tests/faults/, which `tclsh tests/faults/generate.tcl` writes again after a change of the sizes or the layout.

| fault | patch | must fail | result in the sign-off run |
|---|---|---|---|
| up source W doubled | pump_p_w of the sizing file | spec:step_asymmetry | caught |
| MiM top contact opened | the store's via3 left out of the layout script | spec:step_up | caught |
| gm/ID swapped for ID/gm | the look-up | `make predict`, "prediction check failed" | caught |
| comparator pair L cut | cmp_pair_l of the sizing file cut from 1.5 to 0.35 µm | spec:offset | caught |

Under the cut pair the offset bench gives σ of 3.95, 3.86 and 3.77 mV at y = 0.5, 1.0 and 1.5 V over the same 40 samples, 4.50 mV for the worst level of each sample against the limit of 3 mV, and its mean at y = 0.5 V moves to 3.4 mV (sign-off run of 2026-12-20, on the schematic of lvq_learn).
