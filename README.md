# glomatch

glomatch is a Tcl library of Magic layout generators for matched analog structures on the IHP SG13G2 open PDK, and the ternary CAM blocks that are built from them. Every cell has a hand-written SPICE netlist in `cells/`, a layout script in `layout/` that calls the library, and ngspice testbenches in `benches/`.

This release holds the ratioed current mirror generator and five mirror cells, each clean in DRC and LVS and extracted with wire resistance and capacitance. The common-centroid pair, the matched array, the guard ring and the TCAM core block are not built yet. Everything that is not built or not met is listed in `signoff/pending`.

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

Two commands cover the whole flow. Run them from the project's root.

```
make          # draws every cell into build/mag, build/gds and build/spice
make check    # runs the tests, then signoff run on each configuration
```

`make` runs one Magic batch job per cell, so `make -j` draws them side by side. Each job writes the cell's layout, its GDS and the netlist that Magic extracts from it. Nothing that `make` writes is committed.

## Sign-off

The project is signed off by the `signoff` command, which the project needs but does not contain. Its configuration for release 1 is `signoff/primitives.toml`, which includes the locked specification table `signoff/primitives.limits.toml`. A run is signed off only when its last line reads SIGNOFF PASS. A last line of SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, each with its reason, and no release is cut while that list holds a row.

```
signoff run signoff/primitives.toml
```

## The mirror generator

Load the package inside Magic with the kit's start-up file, then call the generator.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path lib
% package require glomatch
% glomatch::mirror mirror_p4 -type pmos -w 4 -l 1 -fingers 2 -ratio {1 4} -dir build/mag
```

The generator places each unit through Magic's own `sg13g2` device generator, one unit of `fingers` fingers for each count in the ratio, in one row ordered about a common centroid. One dummy finger is placed at each end of the row with its gate, source and drain on the rail. The gates and the reference drains share a Metal1 bar, each output has its own Metal2 bus, and the sources run down to a Metal1 rail on a row of substrate or well taps.

| Parameter | Meaning | Limit |
|---|---|---|
| `-type` | `nmos` or `pmos` | |
| `-w` | width of one unit in um, split over its fingers | each finger at least 0.15 um, on the 0.005 um grid |
| `-l` | gate length in um | at least 0.13 um, on the 0.005 um grid |
| `-fingers` | fingers of one unit | a positive integer |
| `-ratio` | units of the reference and of each output, such as `{1 4}` | at least two positive integers |
| `-kit` | process kit | `ihp-sg13g2`, the default |
| `-dir` | folder for the cell file | an existing folder |

A bad parameter stops the generator with an error that names the parameter and its limit, and no cell file is written.

The cell's ports are labelled on metal in the top cell.

| Port | Layer | Function |
|---|---|---|
| IN | Metal1 | reference input, the gates and the reference drain |
| OUT, or OUT1 to OUTn | Metal2 | output drains, one port for each output in the ratio |
| VDD (pmos) or VSS (nmos) | Metal1 | sources, dummies and the well or substrate taps |

## Cells

| Cell | Device | Unit | Ratio | Area |
|---|---|---|---|---|
| `mirror_p4` | PMOS | W 4 um, L 1 um, 2 fingers | 1:4 | 88.5 um2 |
| `mirror_pmin` | PMOS | W 0.15 um, L 0.13 um, 1 finger | 1:1 | 12.1 um2 |
| `mirror_p124` | PMOS | W 1.5 um, L 0.25 um, 3 fingers | 1:2:4 | 66.7 um2 |
| `mirror_nmin` | NMOS | W 0.15 um, L 0.13 um, 1 finger | 1:1 | 9.57 um2 |
| `mirror_n8` | NMOS | W 2 um, L 0.5 um, 2 fingers | 1:8 | 70.2 um2 |

`mirror_p4` is the mirror that the specification's rows measure. Its testbench `benches/mirror.sp` sinks 10 uA out of IN, holds OUT at VDD/2 and prints `ratio`, which is Iout/(4 Iin), and `ratio_error`, which is the magnitude of ratio minus 1. The other four cells are checked for DRC, LVS and extraction only, and no testbench measures them yet.

| Row | Limit | Worst measured | Where |
|---|---|---|---|
| mirror_ratio_error | at most 0.02 | 0.0090 | ff, 1.32 V, 85 C |
| mirror_mismatch, sigma over mean of 40 samples | at most 0.015 | 0.0117 | ff |

The areas and figures come from the run recorded in `doc/reports/primitives_signoff.txt`. The same run gives a sigma over mean of 0.0111 at tt. The hand estimate of 0.008 at tt, taken from a 1:1 mirror of the same unit, is low. A run of the same bench on the schematic (`signoff sim signoff/primitives.toml mirror --corner tt --schematic --samples 40`) gave 0.0100, so the difference does not come from the layout.

## Tests

`make check` first runs `tclsh tests/run.tcl`, which runs every tcltest suite in `tests/` with tclsh and every suite in `tests/magic/` inside Magic, and ends with a line `N passed, N failed`. The suites cover every parameter check of the generator, the common-centroid order of the units, the reader of the kit generator's cell files, and the ratio formula of the mirror testbench against hand calculations on a circuit of known currents.

## Repository layout

| Folder | Contents |
|---|---|
| `lib/glomatch/` | the Tcl package, with the device wrapper and the mirror generator |
| `cells/` | hand-written netlists, the schematics that LVS compares against |
| `layout/` | one Magic script per cell |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | the Magic batch driver that draws, writes and extracts one cell |
| `tests/` | tcltest suites, with `cases/` for inputs written here and `fixtures/` for files from elsewhere |
| `doc/` | the design review table and run reports |
