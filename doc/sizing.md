# First-cut sizing of the template cell and pump bias

## 1. Design

The template cell stores y on a 20 × 20 µm cap_mim_m3_1 and moves it in steps of one 1 ms pump pulse. The down source is an nfet on VBN and the up source a pfet on VBP, each fed from a diode-connected master in lvq_pumpbias that mirrors a 1 nA reference down to about 4 pA. These sizes are a first cut, calculated from the device studies in doc/studies and checked by simulation of the netlists. `mapgm size` will replace spice/lvq_sizes.spice with sizes solved from the characterisation tables.

Unless a figure names another run, it comes from `doc/studies/run.sh` (recorded in doc/studies/results.txt) or from `signoff run signoff/lvq_column.toml` of 2026-12-19 on the extracted cells.

## 2. Store and step

The step is μ = I·t/C. The store and the pump current were chosen so that μ lies near 4.4 mV at tt, inside the 3 to 5 mV aimed at and the 1 to 10 mV of the specification, with room for corners and leakage.

The store and pump figures are given in the table below.

| quantity | value | source |
|---|---|---|
| drawn store, 20 × 20 µm at 2.0 fF/µm² and 0.19 fF/µm | 815 fF | kit generator's MiM density |
| wiring on y after extraction | 53 fF | Magic extraction of lvq_cell |
| pump current from the geometric mirror ratio, down and up | 3.79 pA and 4.13 pA | hand calculation (mapgm::hand) |
| step from that ratio and the drawn store, down and up | 4.65 mV and 5.07 mV | hand calculation (mapgm::hand) |
| step at tt over y = 0.6 to 1.4 V, down and up | 4.25 to 4.49 mV and 4.50 to 4.54 mV | sign-off run |

The hand value lies 4 to 13 % above the simulated step. The wiring, the gates and the junctions on y add to the drawn store, while the down master's 8 µm units lift the source current 8 % above its geometric share (section 3). The test step-3.1 holds the simulated step within 30 % of the hand value, which a factor of 2 or a step of the wrong sign cannot pass.

## 3. Pump sources and masters

The sources run in deep subthreshold, so their mismatch is σ(ΔI/I) = (gm/ID)·σVT and does not fall with current density. Their length is 16 µm, so that each stack of source and switches fits under the store. Their width was chosen from drain-induced barrier lowering, which sets the systematic part of the up/down asymmetry over y (finding R8).

The current of a 16 µm source at y = 1.4 V over its current at y = 0.6 V, at tt with the source on the down rail, is given below for each width.

| width (µm) | 0.42 | 0.5 | 0.6 | 0.7 | 1 | 2 |
|---|---|---|---|---|---|---|
| nfet source | 1.039 | 1.046 | 1.064 | 1.091 | 1.146 | 1.127 |
| pfet source | 0.940 | 0.963 | 0.976 | 0.978 | 0.982 | 0.990 |

The down source is 0.6/16 µm, the narrowest width whose masters still track it across corners, and the up source 2/16 µm, where the pfet is nearly flat and its larger area lowers the mismatch. The mismatch study of 200 samples gives σ(ΔI/I) of 6.9 % for the down path, 5.1 % for the up path and 8.5 % for their ratio. With the systematic part centred at y = 1.0 V the worst of 40 samples stays under the 30 % limit, and the sign-off run measured 21.3 %.

Each master is a row array of units of the source's own width at 8 µm length: 132 units for the nfet and 121 for the pfet. A unit of another width would carry the threshold of that width, and a shorter unit would lose the threshold of the long source. The source current from 100 master units of each length, at each sign-off corner, is given below in picoamperes.

| master length | nfet tt | nfet ss_cold | nfet ff_hot | nfet sf | nfet fs | pfet range |
|---|---|---|---|---|---|---|
| 4 µm | 3.57 | 3.97 | 3.36 | 3.49 | 3.66 | 2.16 to 2.45 |
| 8 µm | 5.40 | 5.46 | 5.38 | 5.36 | 5.43 | 4.93 to 5.06 |
| 16 µm | 10.34 | 10.26 | 10.43 | 10.37 | 10.30 | 9.97 to 10.05 |

By geometry 100 units of 8 µm give the 16 µm source 5.0 pA. The nfet source gets 8 % more and the pfet source exactly that. At 8 µm the current stays within ±0.9 % (nfet) and ±1.3 % (pfet) across corners, against ±8 % at 4 µm. Each master keeps 4·UT between gate and source rail at ff_hot (finding R1): 185 mV for the nfet and 451 mV for the pfet on the extracted lvq_pumpbias.

## 4. Off paths

The leakage table of architecture section 3 shows that an nfet switch at VGS = 0 leaks more than the whole pump at ff_hot. A source passes whatever its switches and its inner nodes leak, up to its own current, so every off path was designed from that table (finding R1).

The measures taken on the off paths are listed below.

| measure | effect |
|---|---|
| down path ends on VDN, a seventh of the supply from seven equal xhigh_po segments | off nfet switches sit at −0.23 to −0.28 V, which cuts their leakage by three decades at ff_hot |
| pfet switches 1 µm long | their channel leakage stays under the junction's |
| each path one diffusion with four gates and no inner contact | inner nodes carry 0.05 to 0.27 µm² of junction instead of a contacted diffusion each |
| strobe switch next to the source, polarity switch at the rail | a change of POLB between strobes cannot reach the source (finding D1) |
| switches of minimum width, with a jog to the source's width | little charge on the inner nodes (finding D2) |
| drain of the down source drawn 0.75 µm long | its n+ junction balances the p+ junction of the up source and the blocked paths at ff_hot |

At 85 °C the kit's junctions leak 0.66 pA/µm² and 0.18 pA/µm of perimeter on n+, and 0.27 pA/µm of perimeter on p+, and nothing at 27 °C. The drain length of the down source was set on the extracted cell so that the up and down steps at ff_hot differ by no more than at tt. The droop at 85 °C is then 0.11 to 0.14 mV/ms over the five processes, against the stretch limit of 5 mV/ms.

## 5. Leakage over four cycles

Four cells share one comparator, so a cell is updated once in four select, decide and update cycles (second review, case 2). The charge leaked between two updates must stay under a third of μ·C, which is 1.4 fC for a step of 4.4 mV on about 0.93 pF. At the worst droop of 0.14 mV/ms this allows 10 ms between updates, so one cycle may last 2.5 ms. With a 1 ms update this leaves 1.5 ms for selection and 68 codes, or 22 µs for each code, which the column circuit must meet.

## 6. Distance and readout

The distance followers run near 100 pA: the max branch's sink is four units of 0.5/2 µm and the min branch's sink one unit, a quarter of it (finding R4). The followers and output devices are 1/2 µm. The readout follower is four fingers of 5/1 µm, so that 1 nA runs at 50 pA per square, and its select switch is 2/0.15 µm in the source path.

The output devices are exponential in the follower voltage, as the plan draws them. With x one 0.1 V above y, z grows from y = 0.5 V to y = 1.4 V by 58,600 times at tt in the sign-off run (row distance_min_levels). The rule for the distance stage is therefore that z at one |x − y| must not depend on the level, within the row's 0.8 to 1.25. That row is open, and the output stage will be replaced by a linear one with the distance bench.

## 7. Results

The sign-off figures of the two cells are given below (extracted netlists, `signoff run signoff/lvq_column.toml` of 2026-12-19).

| figure | tt | ss_cold | ff_hot | sf | fs | limit |
|---|---|---|---|---|---|---|
| up step (mV) | 4.50 to 4.54 | 4.07 to 4.08 | 4.80 to 4.84 | 4.49 to 4.52 | 4.49 to 4.52 | 1 to 10 |
| down step (mV) | 4.25 to 4.49 | 3.81 to 4.00 | 4.71 to 4.99 | 4.25 to 4.49 | 4.26 to 4.50 | 1 to 10 |
| change on a POLB edge (mV) | 0.17 to 0.22 | 0.05 to 0.11 | 0.003 to 0.05 | 0.12 to 0.17 | 0.18 to 0.23 | at most 1 |
| droop at 85 °C (mV/ms) | 0.12 | 0.11 | 0.14 | 0.12 | 0.14 | at most 5 |

The worst asymmetry of the 40 mismatch samples at tt is 21.3 % against 30 %. The cell outline is 528.6 µm² against 600 µm², and lvq_pumpbias is 121.9 × 51.6 µm, most of it the two masters and the divider.
