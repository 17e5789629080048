# Quince

Quince characterises standard cells from their transistor netlists. It finds a cell's arcs, measures the kit's unit inverter with ngspice, sweeps the cell's NLDM tables, and writes one Liberty file for each cell and corner, with a note that make uses to rebuild and merge them. Inverter chains are predicted at other supplies and temperatures by the tapered-buffer model of "Energy Optimization of Tapered Buffers for CMOS On-Chip Switching Power Converters" (sections 2 and 3). Every number in a written model comes from Quince's own ngspice runs.

The first kit is sky130A, characterised on Magic extractions of the kit's layout with capacitance only. ihp-sg13g2 and asap7 are read for discovery, and their benches follow.

## On a fresh machine

Set up, measure the unit inverter on the CI grid and write sky130_fd_sc_hd__buf_8's Liberty scaled to tt_100C_1v65 into `out/`:

    make demo

Set up and pass the tests, the library build, the own gates and sign-off (this is what CI runs):

    make check

`make setup` (which both call) runs `apt-get update` and installs the Debian packages tcl8.6, tcllib, tcllib-critcl (the compiled sha256 that the cache keys use) and patch. It stops with one line naming the tool when ngspice, magic, sta, yosys, signoff or patch is not on PATH, and when `PDK_ROOT` is not set. The ASAP7 Liberty is read from the flow's copy under `FLOW_HOME`.

## Tools

| tool | use |
|---|---|
| ngspice | every bench |
| magic | extraction of the sky130A cells |
| yosys | the mapping check of the written library |
| sta (OpenSTA), yosys | readers of the written Liberty, run by signoff |
| patch | the planted faults of the tests and of signoff |
| signoff | the project's sign-off |

`signoff` is the machine's sign-off command, and Quince needs it. CI runs `signoff run signoff/sky130.toml` and `signoff run signoff/sky130-scaled.toml` whole on the libraries it has just built, and fails when either fails. Only a run whose last line is SIGNOFF PASS is signed off.

## Commands

The command is `bin/quince` in the checkout, run from its top folder, which is where `build/`, `grids/` and `decks/` are found. It can be put on PATH as it stands (`export PATH=$PWD/bin:$PATH`), and the tables below then name it `quince`.

`-kit` takes sky130A, ihp-sg13g2 or asap7. Only sky130A is simulated so far. The other two are read by `discover` and `compare`, and every command that simulates refuses them in one line that names their row of `signoff/pending`.

| command | writes |
|---|---|
| `quince discover -kit K -cell C [-netlist F] [-format tcl]` | the function, three_state, arcs with their side states, stages and chain structure on stdout |
| `quince compare -cells "KIT:CELL ..." [-pending FILE]` | a table of discovery against the shipped Liberty, failing on a difference that the pending file does not list |
| `quince extract -kit sky130A -cell C` | `build/extracted/C.spice` |
| `quince units -kit sky130A -grid ci \| -vdd LIST -temp LIST [-process P]` | Qi, Qe1, tfri and tfre1 at each point on stdout and the unit table under `build/units/sky130A/`, with the effort tables, fit and hold-out report where the points make three supplies by three temperatures at least |
| `quince refine -kit sky130A -cell C` | `grids/sky130A/C.tcl`, the cell's proven index vectors |
| `quince prove -kit sky130A` | `grids/sky130A/units.tcl`, the proven CI unit grid |
| `quince grids -kit sky130A -cells LIST` | fails when a cell has no proven grid, when the unit grid has no proof, or when a digest no longer matches |
| `quince scale -kit sky130A -cell C -vdd V -temp T [-process P] -lib DIR` | `DIR/CORNER/C.lib` and its note `DIR/CORNER/C.d`: swept at the nominal corner, chain cells scaled from it at any other with their leakage measured there, skewed chains and other cells swept there |
| `quince merge DIR/CORNER -cells LIST` | `DIR/CORNER.lib` from the listed cells, refusing any other file in the folder |
| `quince gates -kit sky130A -corner CORNER -lib DIR` | the own gates at a corner |
| `quince inversion -kit sky130A` | the supply where the unit inverter's delay stops growing with temperature, for the mean of rise and fall delay (the kit's figure) and for each edge, with every supply read |
| `quince mapping -lib FILE` | a small design mapped with the library and proved equal to its RTL |
| `quince pending [-file signoff/pending]` | the list of what is not met, refused when an accuracy gate stands on it |
| `quince report -kit sky130A -signoff REPORT.json -parts PARTS.tsv ...` | the kit's report on stdout, from the last `make check` |
| `quince bench ...` | discovery time, the cost of a cache key, `quince units` with every deck cached, model load times, a sweep from an empty cache, and the cost of a scaled corner |

Every command takes `-jobs N` (two ngspice processes by default) and `-cache DIR` (`build/cache`). Supplies must be above zero and no value may be given twice, and the output folder must be writable, all checked before the first ngspice run. Progress on stderr names the cell and phase and counts the decks of the whole command, on one line in a terminal and in whole lines otherwise. A failed ngspice run leaves its folder under `build/run/` for inspection and names it in the error, and the next run of the same worker removes it. A site can run ngspice through a scheduler by setting `QUINCE_LAUNCH`, for example `QUINCE_LAUNCH="srun -n1 -c1"`.

| make target | does |
|---|---|
| `discovery` | `quince compare` on the twelve first-release cells of the three kits |
| `grids` | proves every cell's grids and then the unit grid (outside CI) |
| `grids-check` | fails when a cell has no proven grid, when the unit grid has no proof, or when a digest no longer matches |
| `lib` | extracts, characterises and merges the cells of the nominal corner, rebuilding exactly the cells whose notes name a changed input |
| `units` | the unit inverter on the CI grid and its fit |
| `scaled` | the scaled corners tt_100C_1v65 and tt_n10C_1v75, and buf_8 at tt_050C_1v55 inside the unit grid |
| `gates` | the own gates at every corner |
| `mapping` | the Yosys mapping check of the nominal library |
| `inversion` | the temperature-inversion search |
| `signoff` | `signoff run` on both sky130A configurations |
| `pending` | prints `signoff/pending`, the list of what is not met |
| `bench` | discovery time, the cost of a cache key on sky130A's tt models, `quince units` on the CI grid with every deck cached, model load times, buf_8's sweep, and the cost of a scaled corner and of its leakage operating points |
| `report` | the sky130A report under `reports/`, from the last `make check` in this build folder |
| `cells` | prints the cells of the corner's library |

## A cell of one's own

A combinational sky130A cell that the kit ships but the library does not yet hold is characterised in four steps, here for sky130_fd_sc_hd__nor2_1 after a `make check` or `make demo` has built the unit grid:

    bin/quince extract -kit sky130A -cell sky130_fd_sc_hd__nor2_1
    bin/quince refine -kit sky130A -cell sky130_fd_sc_hd__nor2_1
    bin/quince scale -kit sky130A -cell sky130_fd_sc_hd__nor2_1 -vdd 1.80 -temp 25 -lib out/
    bin/quince merge out/tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1

`extract` writes the cell's Magic extraction, `refine` proves its index vectors against the kit's grid into `grids/sky130A/`, `scale` sweeps it on those grids at a corner (an inverter chain is scaled from the nominal corner instead), and `merge` writes the corner's library from the listed cells. `bin/quince discover -kit sky130A -cell C` shows first the arcs and side states that the sweep will use. On two workers, with other runs sharing the machine, the four steps took 4 s, 174 s (2,028 ngspice runs), 41 s (552 runs) and under a second; the same cell at 1.65 V, 100 C took 36 s (556 runs). These times come from the working tree at commit 941574d on 2026-12-21.

## Documents

The reference manual is under `doc/`, and `doc/design_review.rst` keeps the design review. `reports/sky130A.md` gives the unit inverter beside the paper's Table 2, signoff's figures at every corner, the chain playback and energy gates in their steps, the unit fit's hold-out, the proven grids, the inversion search and the CI part times, each with the run that made it; `reports/samples/` holds a Liberty file as Quince writes it. `shared/references/` holds the paper as a plain-text copy with its index, and `signoff/pending` lists what is not met yet, the later release included, and no release is cut while it holds a row.
