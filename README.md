# glomatch

glomatch is a Tcl library of Magic layout generators for matched analog structures on the IHP SG13G2 open PDK, and the ternary CAM blocks that are built from them. Every cell has a hand-written SPICE netlist in `cells/`, a layout script in `layout/` that calls the library, and ngspice testbenches in `benches/`.

This release holds the four generators of release 1 (mirror, common-centroid pair, matched array and guard ring) and thirteen cells drawn with them, the design study of the match-line sense amplifier that the TCAM core block uses, the TCAM array of that block (the storage-and-compare cell, the dummy cell, the search-line driver and the tiled array of eight words and a dummy word), the cells of its MLSA column (the active-feedback and the conventional sense amplifier and the source shut-off latch), the bias banks of both blocks, and the core block `tcam8x16` with its conventional reference `tcam8x16_cr`, each laid out whole. Everything that is not built or not met is listed in `signoff/pending`.

## Setting up

You need these tools on your PATH, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for | Where it comes from |
|---|---|---|
| Magic | drawing cells, extraction | expected on the machine |
| Netgen | LVS, run by `signoff` | expected on the machine |
| ngspice | testbenches | expected on the machine |
| KLayout | DRC, run by `signoff` | expected on the machine |
| `signoff` | sign-off of every cell | expected on the machine |
| tclsh with tcllib | tests and tools | Debian packages `tcl` and `tcllib`, installed by `.ci/run` |
| GNU make | the build | Debian package `make`, installed by `.ci/run` |
| patch | the tests that draw damaged cells | Debian package `patch`, installed by `.ci/run` |

Two commands cover the whole flow. Run them from the project's root.

```
make          # draws every cell into build/mag, build/gds and build/spice
make check    # runs the tests, the structure check, then signoff run on each configuration
```

`make` runs one Magic batch job per cell, so `make -j` draws them side by side. Each job writes the cell's layout, its GDS and the netlist that Magic extracts from it. Nothing that `make` writes is committed.

## Sign-off

The project is signed off by the `signoff` command, which the project needs but does not contain. Its configuration for release 1 is `signoff/primitives.toml`, which includes the locked specification table `signoff/primitives.limits.toml`, and its configuration for the core block is `signoff/tcam.toml`, which includes `signoff/tcam.limits.toml`. A run is signed off only when its last line reads SIGNOFF PASS. A last line of SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, each with its reason, and no release is cut while that list holds a row.

```
signoff run signoff/primitives.toml
signoff run signoff/tcam.toml
```

Each run also plants faults in a copy of the project, each a patch in `tests/faults/`. The primitives' run removes a mirror's guard ring and an end dummy, which `tools/structure` must catch. The core block's run cuts a match line, which LVS must catch, removes the bias bank's guard ring, which `tools/structure` must catch, draws two devices of the bank's MB column too close, which DRC must catch, and resizes M2 of every active MLSA. A wider M2 must fail the search time row, and a narrower and longer one the wrong-match row.

## Generators and cells

Release 1 holds four generators, each a Tcl procedure that runs inside Magic with the kit's technology loaded. `doc/primitives.rst` is their user guide, with a parameter table and an example call for each, the signed-off cells and their measured figures.

| Generator | Draws |
|---|---|
| `glomatch::mirror` | a ratioed current mirror in one row, units about a common centroid |
| `glomatch::ccpair` | a common-centroid pair, ABBA over BAAB in two rows |
| `glomatch::matched_array` | equal devices in a row or a column at a given pitch |
| `glomatch::guard_ring` | a closed substrate or n-well tap ring around a box or a cell |

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path lib
% package require glomatch
% glomatch::mirror mirror_p4 -type pmos -w 4 -l 1 -fingers 2 -ratio {1 4} -dir build/mag
```

Thirteen cells are built from them, five mirrors, four pairs and four arrays. Four of them carry a guard ring. Each has its netlist in `cells/` and its layout script in `layout/`, and each is clean in DRC and LVS and extracted with wire resistance and capacitance.

Every row of devices ends in a dummy at each end. LVS cannot see a missing dummy or a missing ring, so `tools/structure` checks both on every cell that `layout/structure.list` names, and `make check` runs it.

## Measured figures

`mirror_p4` is the mirror that the specification's rows measure, and `ccpair_n8` is the pair that the project's own offset rows measure. The figures come from the run recorded in `doc/reports/primitives_signoff.txt`.

| Row | Limit | Worst measured | Where |
|---|---|---|---|
| mirror_ratio_error | at most 0.02 | 0.0091 | ff, 1.32 V, 85 C |
| mirror_mismatch, sigma over mean of 40 samples | at most 0.015 | 0.0118 | ff |
| ccpair_offset, sigma of 40 samples | at most 3.5 mV | 2.84 mV | ff |
| ccpair_offset_nominal | at most 0.3 mV | 0.0023 mV | tt, 1.08 V, 85 C |

The hand estimate of the mirror's sigma over mean at tt, 0.008, taken from a 1:1 mirror of the same unit, is low. The sign-off run gives 0.0111 at tt, and a run of the same bench on the schematic (`signoff sim signoff/primitives.toml mirror --corner tt --schematic --samples 40`) gave 0.0100, so the difference does not come from the layout. The pair's offset is compared with its Pelgrom estimate in `doc/primitives.rst`, and the mirror's corner crossings are in `doc/corner_study.rst`.

## TCAM array

`glomatch::tcam::cell`, `glomatch::sl_driver` and `glomatch::tcam::array` draw the cells of the TCAM array and tile them into `tcam_array`, eight words of 16 cells above a row of search-line drivers, with the dummy word on top. `glomatch::tcam::tile` places the same rows into any cell, so the core block reuses it with the sense amplifiers and the bias bank beside the array. `doc/array.rst` is the user guide, with the pins, the pitches and the figures of the sign-off run, and `tools/array_netlist.tcl` writes the array's netlist `cells/tcam_array.spice` from the cell netlists.

`signoff/tcam.toml` signs off the array's cells and the array itself, and runs the project's own benches on their extracted netlists: storage write and read of the cell over the grid and over mismatch samples, write and read back of every word of the array, the level of a conducting compare stack, the match-line capacitance of each word and the search-line edges. The specification's rows of the core block stay open in `signoff/pending` until the block exists.

## MLSA column

`glomatch::mlsa::active`, `glomatch::mlsa::conventional` and `glomatch::srcoff_latch` draw `mlsa_af`, `mlsa_cr` and `srcoff_latch`. Each MLSA is one word row high, so the block stacks one per word beside the array, with the shared nets on Metal2 tracks that abut from row to row and the word's own nets on Metal3 at the left edge. `doc/mlsa_column.rst` is their guide, with the port positions and the tiling rules. `signoff/tcam.toml` checks all three in DRC, LVS and extraction.

## Bias bank

`glomatch::bias_bank::active` and `glomatch::bias_bank::conventional` draw `bias_bank` and `bias_bank_cr` from the matched-array and guard-ring generators. Each bank turns the reference currents at IBIAS and IFB into the bias lines of the MLSA column, holds every word's current source MB at the array's row pitch, and abuts the column's left edge. `doc/bias_bank.rst` is their guide, with the circuit, the ports, the floorplan, the operating rules and the figures of the bank's benches. `signoff/tcam.toml` checks both banks in DRC, LVS and extraction, and runs four benches on the extracted active bank: the spread of the words' currents, the kick when all nine source switches close, the wake-up time after PD falls and the supply current in power-down.

## Core blocks

`glomatch::block::active` and `glomatch::block::conventional` tile the bias bank, the MLSA column, the source shut-off latch and the array into `tcam8x16` and `tcam8x16_cr`, and `glomatch::block::fill` fills each to the kit's densities as a finished tile. `doc/block.rst` is their guide, with the floorplan, the pins, the probe labels, the operation and the figures of the sign-off run. `signoff/tcam.toml` checks both blocks in DRC with density, LVS and extraction, and runs the block's benches on the extracted netlists: the search with wrong matches, sense time and current ratio over the grid and 40 samples at each corner, the search at ff with one k = 1 word fed 42 mV above the supply, the energy against the reference block, the standby current, the idle current and the search right after the wake-up hold-off. `signoff/tcam_extra.toml` adds two rows that CI does not run, the search over 40 samples at ff, 1.08 V, 85 C and the three-word search pattern over 40 samples at tt and ff, which `make crossings` and `make three_word` judge.

```
make cost         # one search of the extracted block at tt on one core, written to doc/reports/block_cost.txt
make crossings    # the block's search bench at slow-cold and fast-hot at 1.08 V, 40 samples each, outside CI
make three_word   # the three-word search pattern over 40 samples at tt and ff, outside CI
```

## MLSA design study

The sense amplifier of the core block is settled before the block is drawn. `doc/mlsa_study.rst` holds the study: the hand budget, the first sizing on a lumped match line, the re-sizing beside the drawn array's extracted netlist over the grid and 40 mismatch samples at each corner, the attempts on the rows that were missed, the energy row that stays missed, and the behaviour of the planted M2 faults. Its hand netlists are in `cells/`, and its configuration `signoff/mlsa_study.toml` serves `signoff sim` only. Its array benches place the drawn `tcam_array` beside the schematic sense amplifiers, bank and latch, which `tools/array_block.tcl` writes as includes.

```
make study        # the lumped-line runs, about an hour on eight cores; writes doc/reports/study/
make study_array  # the runs beside the drawn array's extracted netlist, about 40 minutes on eight cores
make study_drawn  # the array runs with the drawn bank, MLSA and latch extracted too, about 20 minutes
make bank_figures # the bias bank's benches on the extracted bank, about a minute
make m2_sweep     # the M2 size sweep of the planted faults
```

The study's benches print the figures of the specification's search and energy rows, and the meter tests in `tests/` check each kind of figure against a hand calculation on a small known circuit. `make check` runs those tests, not the study itself.

## Tests

`make check` first runs `tclsh tests/run.tcl`, which runs every tcltest suite in `tests/` with tclsh and every suite in `tests/magic/` inside Magic, and ends with a line `N passed, N failed`. A case that is known to fail is listed in `tests/misses`, one a line with its reason. The runner prints each listed miss and does not fail on it, but it fails on any failure that is not listed and on a listed case that passes. The suites cover every parameter check of the four generators, the common-centroid order of the mirror's units, the reader of the kit generator's cell files, the structure check on clean cells and on cells drawn by deliberately damaged generators, the parameter checks and the tiling of the TCAM cells, the formulas of every testbench against hand calculations on small known circuits, and the study's netlist and stimulus writers.

## Repository layout

| Folder | Contents |
|---|---|
| `lib/glomatch/` | the Tcl package, with the device wrapper, the four generators, the TCAM cells, the array tiling, the sense amplifiers, the latch and the bias bank |
| `cells/` | hand-written netlists, the schematics that LVS compares against, and the study netlists that `tools/study_netlist.tcl` writes |
| `layout/` | one Magic script per cell |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | the Magic batch driver that draws, writes and extracts one cell, the structure check, the array's netlist and stimulus writers, and the study's netlist, block, stimulus, wire and sweep scripts |
| `tests/` | tcltest suites, with `cases/` for inputs written here, `fixtures/` for files from elsewhere and `faults/` for the deliberate test bugs that sign-off plants |
| `doc/` | the generator guide, the array guide, the MLSA column guide, the bias bank guide, the corner study, the MLSA study, the design review table and run reports |
