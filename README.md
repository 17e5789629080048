# Quince

Quince characterises standard cells from their transistor netlists. It finds a cell's arcs, measures the kit's unit inverter with ngspice, sweeps the cell's NLDM tables, and writes one Liberty file for each cell and corner, with a note that make uses to rebuild and merge them. Inverter chains are predicted at other supplies and temperatures by the tapered-buffer model of "Energy Optimization of Tapered Buffers for CMOS On-Chip Switching Power Converters" (sections 2 and 3). Every number in a written model comes from Quince's own ngspice runs.

The first kit is sky130A, characterised on Magic extractions of the kit's layout with capacitance only. ihp-sg13g2 and asap7 follow.

## On a fresh machine

Set up and write sky130_fd_sc_hd__buf_8's Liberty at tt_025C_1v80 into `out/`:

    make demo

Set up and pass the tests, the library build, the own gates and sign-off (this is what CI runs):

    make check

`make setup` (which both call) runs `apt-get update` and installs the Debian packages tcl8.6 and tcllib. It stops with one line naming the tool when ngspice, magic, sta, yosys or signoff is not on PATH, and when `PDK_ROOT` is not set.

## Tools

| tool | use |
|---|---|
| ngspice | every bench |
| magic | extraction of the sky130A cells |
| sta (OpenSTA), yosys | readers of the written Liberty, run by signoff |
| signoff | the project's sign-off |

`signoff` is the machine's sign-off command, and Quince needs it. CI runs `signoff run signoff/sky130.toml` whole on the library it has just built, and fails when that fails. Only a run whose last line is SIGNOFF PASS is signed off.

## Commands

`-kit` takes sky130A, the one kit built so far. ihp-sg13g2 and asap7 stand on `signoff/pending` until their kit tables and benches are built.

| command | writes |
|---|---|
| `quince discover -kit sky130A -cell C [-netlist F] [-format tcl]` | the chain structure on stdout (full discovery follows) |
| `quince extract -kit sky130A -cell C` | `build/extracted/C.spice` |
| `quince units -kit sky130A -vdd LIST -temp LIST [-process P]` | `build/units/sky130A/P-GRID.tsv` |
| `quince scale -kit sky130A -cell C -vdd V -temp T [-process P] -lib DIR` | `DIR/CORNER/C.lib` and its note `DIR/CORNER/C.d`, at the nominal corner only until the scaling to other supplies and temperatures is built |
| `quince merge DIR/CORNER -cells LIST` | `DIR/CORNER.lib` from the listed cells, refusing any other file in the folder |
| `quince gates -kit sky130A -corner CORNER -lib DIR` | the own gates at a corner |
| `quince pending [-file signoff/pending]` | the list of what is not met, refused when an accuracy gate stands on it |
| `quince report -kit sky130A -signoff REPORT.json -parts PARTS.tsv` | the kit's report on stdout, from signoff's report and the part times of one `make check` |
| `quince bench -kit sky130A -cell C` | model load times and a sweep from an empty cache |

Every command takes `-jobs N` (two ngspice processes by default) and `-cache DIR` (`build/cache`). Supplies must be above zero and no value may be given twice, and the output folder must be writable, all checked before the first ngspice run. Progress on stderr names the cell and phase and counts the decks of the whole command, on one line in a terminal and in whole lines otherwise. A failed ngspice run leaves its folder under `build/run/` for inspection and names it in the error, and the next run of the same worker removes it. A site can run ngspice through a scheduler by setting `QUINCE_LAUNCH`, for example `QUINCE_LAUNCH="srun -n1 -c1"`.

| make target | does |
|---|---|
| `lib` | extracts, characterises and merges the cells of the corner, rebuilding exactly the cells whose notes name a changed input |
| `units` | the unit benches at the nominal corner |
| `gates` | the own gates |
| `signoff` | `signoff run signoff/sky130.toml` |
| `pending` | prints `signoff/pending`, the list of what is not met |
| `bench` | ngspice runs, processes, table entries and wall time of buf_8's sweep |
| `report` | the sky130A report under `reports/`, from the last `make check` in this build folder |
| `cells` | prints the cells of the corner's library |

## Documents

The reference manual is under `doc/`, and `doc/design_review.rst` keeps the design review. `reports/sky130A.md` gives the unit inverter beside the paper's Table 2, signoff's kit median and worst arc error, and the CI part times, each with the run that made it; `reports/samples/` holds a Liberty file as Quince writes it. `shared/references/` holds the paper as a plain-text copy with its index, and `signoff/pending` lists what is not met yet.
