# mapgm

## 1. Design

mapgm is a Tcl 8.6 package that characterises sky130A devices in ngspice, sizes the circuits of an adaptive analog template memory, draws them with Magic and signs them off. The memory is the learning vector quantizer of "A Micropower Learning Vector Quantizer for Parallel Analog-to-Digital Data Compression" (sections 2 and 3). Each template cell stores one component of a template on a capacitor, adds a current-mode distance to its row, and is updated by a charge pump in steps of constant amplitude.

The device sizes are solved by `mapgm size` from the characterisation tables, the Pelgrom fits, the design inputs (spice/lvq_design.tcl) and the locked specification. The SPICE netlists and the Magic layout scripts read the sizing file that it writes (spice/lvq_sizes.spice), so the schematic and the layout carry the same device sizes.

## 2. Tools

The tools below must be on PATH, and PDK_ROOT must name the folder that holds sky130A.

| tool | version | role |
|---|---|---|
| ngspice | 45 | simulation |
| Magic | 8.3 (revision 629) | layout |
| netgen | 1.5.321 | LVS, run by signoff |
| KLayout | 0.30.8 | own layout check |
| OpenVAF | OpenVAF-reloaded, which prints no version number | Verilog-A compilation |
| tclsh | 8.6.16 with tcllib 2.0 | package, command line and tests |
| signoff | 1.6c | sign-off |

A block counts as signed off only when the last line printed by `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything still failing is listed in signoff/pending.

## 3. Set-up

The device tables and Pelgrom fits are built, the sizes are solved and held against the committed sizing file, the netlists are parse-checked and the layouts are built by

    make

and the characterisation, the tcltest suite (some of whose cases read the tables), the rest of the build, the prediction check, the sign-off run and the leak check, in that order, by

    make test

The targets used while designing are listed below. Each uses every core unless MAPGM_CORES sets the number.

| target | does |
|---|---|
| `make char` | device tables and Pelgrom fits in build/char/ and build/pelgrom/ |
| `make size` | solves the sizes into build/ and fails when spice/lvq_sizes.spice differs |
| `make resize` | copies the solved sizing file over spice/lvq_sizes.spice |
| `make predict` | holds the solver's predictions against ngspice runs on the sizes just solved within 25 %, and the offset bench's ramp against a DC search of one sample within 0.5 mV |
| `make leak` | holds the solver's hold leak at ff_hot, over the store, against the largest droop of the extracted cell in the last sign-off run within 25 % |
| `make netlists` | parse-checks the netlists of lvq_cell, lvq_pumpbias and lvq_learn by an operating point |

After `make resize` the fault patches are written again by `tclsh tests/faults/generate.tcl`. The staircase and LSB sources of the conversion bench are printed by `tclsh benches/staircase.tcl`, whose output stands in the deck between two marker comments. CI (.ci/run) runs `make test`, which runs its stages one at a time and prints the time of each. Every ngspice run uses gmin = 1e-15 and abstol = 1e-15, because the pump currents are a few picoamperes.

While designing, `bin/mapgm bench NAME CORNER` runs benches/NAME.sp on the schematic netlists (lvq_cell, lvq_pumpbias and lvq_learn) at one sign-off corner and prints its figures (for the store bench, the store as the step sees it as store_ff), and `signoff sim signoff/lvq_column.toml NAME` does the same on the extracted cells, with lvq_learn on its schematic until it is drawn. The device studies behind the first-cut sizes are rerun by `doc/studies/run.sh`, and the study of the look-up between the length axis points and of the kit's bin edges by `tclsh doc/studies/lookup.tcl` after `make char`.

## 4. Repository

The folders of the repository are listed below.

| path | content |
|---|---|
| lib/mapgm/ | the Tcl package |
| bin/mapgm | command line |
| spice/ | SPICE netlists of the cells, the design inputs and the generated sizing file |
| benches/ | ngspice testbenches |
| layout/ | Magic Tcl layout scripts |
| checks/ | own layout check (not written yet) |
| views/ | symbols, LEF and Verilog-A (not written yet) |
| signoff/ | sign-off configuration, locked limits and pending items |
| tests/ | tcltest files, own inputs in tests/cases/, planted faults in tests/faults/ and accepted failures in tests/misses |
| doc/ | sizing report, characterisation report, design review and device studies |
