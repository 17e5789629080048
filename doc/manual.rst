Quince reference manual
=======================

Quince writes Liberty for standard cells from their transistor netlists and its own ngspice runs. A cell is read from the kit's netlist or, on sky130A, from a Magic extraction of the kit's layout with capacitance only, which is the netlist that signoff simulates with ``parasitics = "c"``. Inverter chains are recognised in the netlist and sized against the kit's unit inverter. The unit inverter's figures follow the benches of "Energy Optimization of Tapered Buffers for CMOS On-Chip Switching Power Converters", section 2 and Fig. 3.

Kits
----

``lib/quince/kits.tcl`` holds the kit table, and no other file names a kit path. Paths are built from ``$PDK_ROOT``, and the flow's ASAP7 Liberty and LEF from ``$FLOW_HOME``.

=========== ======================================= ======================== ======================= =========================
kit         netlist characterised                   unit inverter            nominal corner          corner name pattern
=========== ======================================= ======================== ======================= =========================
sky130A     Magic extraction, C only                sky130_fd_sc_hd__inv_1   tt, 1.80 V, 25 C        tt_n10C_1v75
ihp-sg13g2  the kit's sg13g2_stdcell.spice          sg13g2_inv_1             typ, 1.20 V, 25 C       typ_1p11V_100C
asap7       the kit's asap7sc7p5t_28_R.sp           INVx1_ASAP7_75t_R        tt, 0.70 V, 25 C        tt_0p63V_110C
=========== ======================================= ======================== ======================= =========================

Only sky130A is simulated so far. ihp-sg13g2 and asap7 are read for discovery, and every command that would simulate them (units, scale, refine, prove, grids, inversion, gates, report and bench) refuses them first, in one line that names their ``signoff/pending`` row (``quince:kit:KIT``), before any folder is made or netlist read. An output folder is made only when its first file is written, so a failed command leaves no empty corner folder. Widths are W times m on every kit (W is the total over the fingers, and ``ng`` or ``nf`` divides it), and fins (``nfin``) times m on asap7. ``quince::kits::prepare`` writes an asap7 cell for ngspice under ``build/kits/asap7/``, with every M card turned into an N card and its W dropped, because BSIM-CMG takes nfin. ASAP7 ships each corner in several gzipped Liberty files, which are read through Tcl's zlib, and a cell is looked up in the file that holds it.

The device models of a process are the files of the kit's library section (``libs.tech/combined/sky130.lib.spice``, section ``tt``), included one by one from ``build/kits/KIT/models-PROCESS.spice``, because ngspice loads the section through ``.lib`` many times slower than through the same files as plain includes. ``make bench`` prints both load times.

Units, thresholds, ``slew_derate_from_library``, the voltage map and each cell's index vectors are read from the kit's Liberty at the nominal corner. No table value of a shipped Liberty enters a written model.

Discovery
---------

``quince discover -kit K -cell C`` reads the cell from the kit's netlist (or from ``-netlist F``) and nothing else. Resistors are shorted, instances are expanded, and power and ground are the ports that the kit table names, checked against every device's bulk. A port on no channel is an input. A port on channels and on no gate is an output when it reaches a rail through channels without passing another port, and otherwise an input that feeds pass gates. A port on both is an output only where a transistor joins it straight to a rail.

Transistors are grouped into channel-connected components, cut at the rails and at the inputs. For each net of a component that drives a gate or is an output, the condition that a channel path joins it to each rail, or to an input that feeds a pass gate, is found by series and parallel reduction. A network that does not reduce, such as a bridge, is finished by enumerating its simple paths. Every input vector is then evaluated in three-valued logic until no net changes. Discovery fails, naming the net and the input vector, when both networks of a net conduct, when a net never settles (a latch that holds its state), or when a net floats and drives a gate. An output that floats for some vector gets that condition as its ``three_state``, and its function is printed from prime implicants, with the floating rows free.

Each input's arcs come from the Boolean difference. A side state is one assignment of the other inputs in which the output follows the input, and it is written as a ``when`` string with its own sense. An arc is positive or negative unate where every state has the same sense, and non-unate otherwise. An input that switches the output between floating and driven gets a ``three_state_enable`` and a ``three_state_disable`` arc, one state for each level of the other inputs, with the sense of the edge that enables or disables.

A cell whose components are all plain inverters in a line from one input to one output is also reported as a chain, with each stage's size in unit inverters by equation (5)'s width ratio (Wp + Wn), and by gate area W·L where a length differs from the unit inverter's.

``quince compare -cells "KIT:CELL ..."`` holds discovery against the shipped Liberty at each kit's nominal corner and prints a table with a row a cell and a line for each difference. Inputs and outputs must be the same. Functions must be equal by truth table where the output is driven, and ``three_state`` conditions must be equal. Every shipped timing group must be matched by an arc of the same related pin and timing type, with its sense in each side state that its ``when`` allows. A group without ``when`` covers every state, a ``non_unate`` group is matched by states of both senses, and where a kit splits a non-unate arc into a positive and a negative group without ``when`` (sky130A's XOR and multiplexer cells), each group covers the states of its own sense. An arc that discovery finds and the Liberty lacks is a difference too. A cell that differs fails the command unless ``signoff/pending`` lists it as ``quince:discovery:CELL``, and a listed cell that matches fails it as well. ``make discovery`` runs the twelve first-release cells, and ``make check`` runs it.

Engine
------

A job is one ngspice deck. The pool runs at most ``-jobs`` ngspice processes (two by default), each in its own run folder under ``build/run/``, with one thread (``set num_threads=1`` in the folder's ``.spiceinit`` and ``OMP_NUM_THREADS=1``). ngspice runs under ``stdbuf -oL``, because a fully buffered stdout lets its error lines, which go to stderr, run ahead of earlier points' output in the log. The ``.spiceinit`` holds the settings of signoff's own run folders. A job has no time-out and is never retried. ``QUINCE_LAUNCH`` is put in front of ngspice, so that a site can run the pool through its scheduler. Progress on stderr names the cell and phase of each batch and counts the decks run and cached since the command started, on one line in a terminal and in whole lines (a start and an end line for each batch) when stderr is a file or pipe.

Results are cached in ``build/cache`` under the sha256 of the deck text with its comment lines dropped, the ngspice version line, the ``.spiceinit`` and every file that the deck includes, followed through ``.include``, ``.lib`` and ``osdi``. A file that includes itself, directly or further down, fails with its path, because ngspice crashes on it. Each file's hash and the list of files it includes are kept for the life of the command and read again when its size or modification time changes, because every deck on sky130A's tt models reads the same 120 files (2.9 MB). Text is hashed by tcllib's sha256 where its compiled accelerator (the Debian package tcllib-critcl) is installed, and by one ``sha256sum`` process a text otherwise, which gives the same keys at about 3 ms a call. ``make bench`` prints the cost of a key and the time of ``quince units`` on the CI grid with every deck cached. Every number goes into a deck in one form (``%.12g``), so that a supply typed as 1.8 or 1.80 gives the same deck, and an edit to a comment of a template keeps every key. An entry holds the printed measurements and ends with its own key and a digest of what it holds. Only successful runs are stored, and an entry that is cut short, garbled or edited is an error that names its path.

Decks print ``quince POINT begin`` before each point and ``quince POINT NAME VALUE`` for each figure. A figure that is missing or not a number fails the run and names the point, and so does any ngspice error line, and any line in which ngspice says that it ignored a card or did not find a model or subcircuit. The error quotes the log line that explains the failure: the failing point's error line (for example ``measure delay trig(TARG) : out of interval``), or the deck's own verdict with its meaning (``settled no``, the supply current still outside its band when the transient ended). Where ngspice printed no error line, the error says so and gives the log's last five lines. A failed run's folder under ``build/run/`` is named in the error and kept until the next command's worker of the same number starts.

Benches
-------

=================== ===================== ====================================================
bench               deck                  figures
=================== ===================== ====================================================
NLDM point          ``decks/arc.sp``      delay, transition, supply charge, input charge
leakage             ``decks/leak.sp``     supply current in every input state
unit inverter       ``decks/unit.sp``     the same figures with 0, 1, 2, 4 or 16 unit loads
switching threshold ``decks/vm.sp``       Vm from a DC sweep
Vm cross-check      ``decks/vm_ramp.sp``  Vm from a 10 us transient ramp
=================== ===================== ====================================================

Every point of an arc and output edge runs in one ngspice process through a ``.control`` loop with ``alterparam`` and ``reset``. Every deck sets ``method=gear reltol=1e-4 gmin=1e-15``, the same options as signoff's ``[spice]`` section, because at ngspice's default gmin of 1e-12 the conductances across junctions add to a cell's leakage. signoff's leakage items print the leakage at both values. The input is a straight ramp from rail to rail whose time between the kit's slew thresholds equals the table's slew times ``slew_derate_from_library``, as Liberty defines the derate. The load is an ideal capacitor.

Delay runs from the input's to the output's delay threshold. Transition is the time between the output's slew thresholds divided by the derate. The supply charge is the charge of every power port over the window from the start of the ramp to the settling time, less leakage: the current of the state before the edge until the output crosses its delay threshold (``tmid``), and that of the state after it from there to the end of the window, both from the leakage bench.

Settling rule
~~~~~~~~~~~~~

A charge window ends at the last time that the supply current lies outside a band around the leakage of the state after the edge. The band is 1 % of that leakage or the kit's current floor (1 nA on sky130A), whichever is larger. The floor is needed because after an edge the models' supply current approaches the DC leakage only slowly, over a time far longer than the edge, and 1 % of a leakage of a few pA lies below ngspice's current tolerance. A run whose current is still outside the band when it ends fails. The charge left out past the band is at most the floor times the tail's time constant.

Transient length and step
~~~~~~~~~~~~~~~~~~~~~~~~~

A point runs to the start of the ramp plus the ramp plus ten slow time constants plus 50 ps. The slow time constant is the sum over the cell's stages of the kit's window resistance (20 kOhm on sky130A) over the stage's drive, times what it drives: the next stage's gates, at the kit's unit gate capacitance (2.5 fF) for each unit inverter of gate area W·L, or for the last stage the load, plus 2 fF of its own for each unit of drive. A stage's drive is its W/L in unit inverters, so that a stage drawn long counts as weaker and heavier than equation (5)'s size says. The largest step is a tenth of the larger of the fast time constant, the kit's step resistance (2 kOhm) over the last stage's drive into its load, and the ramp over 20 to the power of the stage count. The test ``step-1`` holds inv_1's delays and transitions at the corners of its grid within 0.5 % of runs with a step ten times smaller.

These constants only size the runs. A run that ends before its supply current settles fails and names its point, and is never stretched and run again.

Energy and capacitance
~~~~~~~~~~~~~~~~~~~~~~

``internal_power`` is VDD times the supply charge less leakage, less C_L VDD^2 for a rising output, in the library's capacitance unit times volts squared. A pin's ``rise_capacitance`` and ``fall_capacitance`` are the input source's charge over VDD at the first grid point (smallest slew and load), in the run whose input rises or falls, and ``capacitance`` is their mean.

Unit figures
------------

``quince units`` runs the unit inverter at every slew of the kit's grid, which is the union of the slew indexes of the unit inverter and the kit's chain cells in the nominal Liberty. The unit inverter drives 0, 1 or 2 unit inverters, whose supply is a separate source, so that only the unit inverter's own charge is measured.

=========== ===========================================================
figure      definition, for each output edge
=========== ===========================================================
Qi          supply charge of the unloaded unit inverter
Qe1         the charge added by one unit load
tfri        transition of the unloaded unit inverter
tfre1       the transition added by one unit load
tdi, tde1   the same for the delay
Vm          the input level at which the output equals the input (DC)
gate_loaded transition, delay and supply charge with 0, 1, 4 or 16 unit loads
=========== ===========================================================

Qi and Qe1 are also given per cycle, as the sum of both edges. The table also holds the transition and delay added by two unit loads, halved, for the cross-checks. The benches with 4 and 16 unit loads belong to the gate-loaded table (see Scaling chain cells) and run at its five slews only. The table ``build/units/KIT/PROCESS-GRID.tsv`` is named by a digest of its supplies, temperatures and slews.

``quince units -kit K -grid ci`` (``make units``) runs the kit's CI grid, whose lines are read from its proof in ``grids/KIT/units.tcl``. ``-vdd LIST -temp LIST`` measures any set of points, a single one included, and prints Qi, Qe1, tfri and tfre1 for each at the kit's least slew, in fC and ps, with every slew in the table. Only the fit needs three supplies and three temperatures at least. Below that the unit table alone is written, and the command says that no effort tables, fit or hold-out report were written and why. A temperature outside -40 to 125 C is flagged as extrapolated on stderr and by a comment line in the table and in the fit. Between the lines, figures come from a fit through the grid, a natural cubic spline in supply at each grid temperature followed by one in temperature. A delay is fitted as its response after the input ramp's travel to Vm. The fit file holds every figure of the three tables, and a fit file without the gate-loaded table is refused, so that ``quince units`` must be run again. The command prints a hold-out report that refits the grid with each interior line left out. This report is not a gate, because leaving a line out doubles a gap that the grid itself does not have.

Unit grid proof
~~~~~~~~~~~~~~~

The CI grid is proven once, outside CI, by ``quince prove -kit K``, which ``make grids`` runs after the cells' refinements. The proof starts from the kit's CI lines in ``lib/quince/units.tcl`` (1.40, 1.50, 1.60, 1.80, 1.90 and 1.95 V by -40, 0, 25, 85 and 125 C on sky130A), measures the grid and its fit, and plays the fit back against direct unit benches at the centre of every cell of the grid, a cell being one supply interval by one temperature interval. The direct benches are the effort tables and the gate-loaded table at that point, with the fit's driven rows. Every figure that a scaled table reads is judged:

=============================================================== =============================================
figure                                                          bound
=============================================================== =============================================
transition and delay of the three tables, both output edges     5 % or 2 ps, whichever is larger
the driven table's axis                                         5 % or 2 ps
Vm, as the input ramp's travel to it at the largest table slew  5 % or 2 ps
supply charge of the three tables, Qg, gate charge by edge      the kit's chain-energy bound over the nominal VDD, over the largest total size (sum of k_i) of the kit's chain cells
=============================================================== =============================================

Charges are judged by an absolute bound because they cross zero on some edges and efforts. On sky130A it is 7 fJ over 1.80 V over buf_8's 3 + 8, which is 0.35 fC. A kit without a chain-energy bound is refused. Vm is judged as a time because a scaled delay reads it through the ramp's travel (5 ns is the largest table slew on sky130A).

A cell whose centre misses gets a line through its centre. Two more direct benches choose the axis, one at the middle of the cell's lower-temperature edge and one at the middle of its lower-supply edge. The line is added in supply when the first misses more, and in temperature when the second does. On a tie the supply line is added. One line is added a round, at the cell that misses most (the first in supply order on a tie), and the grid with the new line is measured, refitted and proven again. A fifth added line in one axis fails the proof, which then names the cell and its error.

The proof writes ``grids/KIT/units.tcl``, a generated file in the form of the index grid files. It holds the command, commit and date, the starting, added and proven lines, the bounds, each cell's worst error with its figure, edge, slew, effort and the fitted and measured values, the rounds, ngspice runs and seconds and wall time of the proof, and a digest. The digest is taken in the path-free form of the index grids, over the unit decks at the grid's first point that need no earlier run (leakage, the unloaded and one-load benches of both edges, the Vm sweep and the gate-loaded benches with 4 and 16 loads) and an effort deck of each table and edge built with a fixed gate charge. ``quince units -grid ci`` and every command that reads the CI fit fail with the file's path when it is missing or garbled, when its digest no longer matches, or when it was proven from other starting lines. A kit without a proof file (ihp-sg13g2 and asap7 today) has no CI grid.

On sky130A the proof adds no line to the CI lines. Its worst cell is 1.60 to 1.80 V by -40 to 0 C at 0.92 of its bound, on the driven table's fall delay at the 15 ns row and effort 0 (-13.34 ps fitted against -15.19 ps measured), and the next is 1.90 to 1.95 V by -40 to 0 C at 0.90, on the driven table's rise charge at 15 ns and effort 256 (0.32 fC apart on 1,198 fC). The gate-loaded table's worst entry at a load of its own is 0.67 of its bound, its fall delay at 5 ns and effort 4 in the cell of 1.80 to 1.90 V by -40 to 0 C (-34.92 ps fitted against -36.26 ps measured). The proof took 147 s on three workers, with 3,940 ngspice runs and 317 s of ngspice, because the grid's own benches came from the cache (``quince prove`` at commit 5301f41, 2026-12-21). From an empty cache the grid's own benches take 6,690 runs and about 560 s of ngspice, of which the gate-loaded table's 120 decks take 600 runs and 136 s.

The proof plays the fit back at the cell centres and the edge midpoints that it runs, and at no other point. It bounds nothing between them, and no bound beyond that sample is claimed.

Scaling chain cells
-------------------

A chain cell (the unit inverter and each kit's buffers) at a corner other than the nominal one is written without sweeping the cell there. ``quince scale`` sweeps the cell at the nominal corner, the anchor, and measures the unit inverter's effort tables at both corners. The cell's leakage is measured at the corner itself. The tables of the written cell keep the anchor's index vectors.

The effort tables give the unit inverter's transition, delay and supply charge at five input slews of the kit's grid (0.01 to 5 ns on sky130A) and at efforts 0, 1, 4, 16, 64 and 256, for both output edges. An effort of h is a capacitor of h Qg / VDD, where Qg is the charge that enters one unit inverter's input over an edge. A second table feeds the unit inverter through another unit inverter and is indexed by that driver's measured output transition. A third, the gate-loaded table, is ramp-driven like the first, but its load is h real unit inverters on their own supply with their outputs open, at efforts 0, 1, 4 and 16. Its benches with no load and with one load are the unit figures' own, so they cost no run of their own.

The model of a chain of stage sizes k1 ... kn into a load C_L reads each stage from a table at its own input slew and effort, with edges alternating from stage to stage. In a chain of two stages or more the first stage reads the gate-loaded table at the input slew, and every later stage reads the driven table at the previous stage's transition. A single stage (inv_1) reads the ramp-driven table. The first stage drives real gates, and a gate's charge is not linear in its voltage, so a capacitor load reaches the 50 % point after another share of its charge than the gates do, and that share moves with supply and temperature. At the 5 ns slew on sky130A the capacitor's response ratio from the anchor to 1.95 V, 125 C and to 1.90 V, 110 C came out 2 to 3.6 % below that of real gates, which made buf_8's and buf_16's first stage too fast at those corners (Causes of the buf_16 and buf_8 scaling misses, section Delay at 5 ns into 0.5 fF). The last stage keeps the capacitor-loaded tables, because its load is the output capacitance. The efforts are k(i+1)/k_i and, for the last stage, h = C_L VDD / (kn Qg). Between table points the lookup is bilinear, and past the last effort (16 on the gate-loaded table, 256 on the others) or either end of the slew axis it extrapolates linearly from the last interval. The model's delay is the sum of the stages' delays, its transition the last stage's, and its internal energy VDD times the sum of k_i times each stage's charge, less C_L VDD² on a rising output.

The driven table's axis is its driver's measured output transition, which stops growing with the driver's input ramp once the driver's own load sets it. Its two fastest rows can therefore arrive flat or slightly faster (on sky130A's falling output at 1.5 V, 25 C, 54.96 ps and then 54.73 ps). Rows whose arriving transition does not increase are pooled into their mean as one arriving edge, until the axis increases, and the lookup reads the pooled table. A table whose rows increase is read as it is. Rows that would pool across a fall of more than 2 % of the largest of them are a garbled table, and the model fails. With this rule the model is defined at every supply and temperature inside the unit grid's span, and ``tests/scaling.test`` evaluates the fit and every lookup of the model at each point of a 0.05 V by 15 C map over the CI grid, for buf_8's chain and a chain of sizes 1, 4 and 16, and fails on any refusal.

With M the model at the anchor (a) and at the corner (c) for the same slew, load and edge:

=================== ==============================================================
table               at the corner
=================== ==============================================================
transition          X_a M_c / M_a
rise and fall power X_a + (M_c - L_c) - (M_a - L_a), the model's change in internal energy
delay               r_c + (X_a - r_a) R_c / R_a, with R = M - r
pin capacitance     X_a times the ratio of the unit's gate charge over VDD, per input edge
leakage             measured at the corner, from an operating point in each input state
=================== ==============================================================

Internal energy takes the model's change and not its ratio, because the extracted cell's layout moves its energy off k times the unit inverter's by a few fJ at the anchor and by less at a hot corner, and a ratio multiplies that offset by the growth of the short-circuit charge (buf_8 at 5 ns into 0.5 fF: 5.4 fJ below a chain of extracted unit inverters at the anchor, 0.7 fJ below at 1.95 V, 125 C, where the model grows 3.9 times). Here r is the input ramp's travel from its 50 % point to the unit inverter's switching threshold Vm, which is negative for a falling input where Vm lies below VDD/2. A delay is split this way because at slow slews the ramp term dominates and the delay itself can be near zero or negative. A stage is skewed when its size by rising output (Wp against the unit inverter's Wp) and its size by falling output (Wn against the unit's Wn) differ by more than 5 % of the larger. Gate areas take the place of widths where the lengths are unequal. ``quince discover`` reports a skewed chain with its sizes by output edge. Because the model gives each stage one size, a skewed chain (sky130A's clkinv_1) is not scaled. At a corner other than the nominal one it is swept directly on its proven grid, as a cell that is not a chain is, and ``quince scale`` says so on stderr, in a comment of the written Liberty and in the note (``# skewed: swept directly at CORNER``). The skew is read from discovery before any run, and no anchor is swept.

Leakage is not scaled, because it grows exponentially with temperature and a ratio of fitted unit leakages follows it poorly between the unit grid's temperature lines. Its operating points (``decks/leak.sp``) are the same bench as at the anchor, and a state that gives no current, or a value that is not a number, fails the cell.

Every scaled corner checks itself before the cell is written. ``quince scale`` runs the cell directly at the corner at the chain playback's points of each delay and transition table and at the chain energy gate's points of each power table (see Own checks), with the same decks as those gates, so that ``make check`` finds the runs cached. A table misses past 5 % or 2 ps, a power table past the kit's energy bound. An arc with a point past its bound is swept directly at the corner on its proven grid instead, and the command names the arc and its worst point on stderr. On buf_8 the check judges 48 table entries at 17 distinct points, 34 runs over both edges, against 286 runs for the sweep, and a fallback sweep runs again the grid points that the check ran, because the cache keys whole decks.

The check is a sample. It bounds the written tables at its points and at nowhere between them, so the chain playback in CI and the unit grid's proof remain the gates. Each point's error goes into the note (``# check ARC TABLE at slew S, load L: ...``).

The note gives one line an arc naming how it was made:

=========== ====================================================================
line        meaning
=========== ====================================================================
scaled      scaled from the anchor, with the check's worst point and its error
fallback    swept at the corner after the model missed, with the miss and its point
non-chain   a cell that is not a chain, swept at the corner
skewed      a skewed chain, swept at the corner
anchor      a chain cell at the nominal corner, swept there
=========== ====================================================================

``quince merge`` copies every fallback line into the merged library's comment. At a scaled corner ``quince gates`` fails the chain playback and the chain energy gate on any fallback line, naming the arc, so that a fallback serves a user's corner and never hides a model miss from CI.

NLDM tables and refinement
--------------------------

A cell's tables start on the kit cell's own index vectors. Each round runs the grid points, the midpoints of every interval in both axes and the centre of every cell, and judges delay and transition of both edges against bilinear interpolation. An edge midpoint's error counts for its interval. A centre's error counts for the axis whose edge midpoints around that cell miss more, because bilinear interpolation is exact for the twist between the axes. The interval with the largest error is split, in an axis with fewer than eight added points, and rounds repeat until every midpoint lies within half the arc bound (2.5 % or 1 ps, whichever is larger). Rise and fall tables of an arc, power tables included, share one grid, and each arc has a grid of its own.

The refinement runs once, outside CI. ``quince refine -kit K -cell C`` (``make grids`` for every cell of the library, and for clkinv_1, which the tests sweep at a scaled corner) refines each arc at the nominal corner and writes ``grids/KIT/CELL.tcl``, a generated file that names its command, commit and date and holds, for each arc and side state, its index vectors, the worst midpoint of each table with the point where it lies, and a digest of the arc's inputs. A table with no recorded worst midpoint fails the refinement, naming the cell, arc and quantity, and a grid file with a missing or garbled worst entry is refused when it is read. The digest is the engine's key of the arc's decks of both edges at the grid's first point, in a form that names no path, so that every clone and kit folder agrees: the deck text, the ngspice version line, the run folder's ``.spiceinit``, and the hash of every file that the deck or the ``.spiceinit`` includes or loads (``osdi`` lines among them). In that form an include card keeps its card and section but not its file name, a file that includes others is hashed in the same form, and the hashes are sorted by value. ``quince scale`` sweeps each arc on its proven grid, one run for each point and edge, at any corner. A cell with no grid is refined inline, and the command says so on stderr. A grid whose digest differs from what the sweep reads now is refused (``make check`` runs ``quince grids`` first, which fails for a cell with no grid or a changed digest), except in a fault build, which sweeps a copied netlist on purpose (``-digests ignore``). An arc whose recorded worst midpoint misses the whole arc bound (5 % or 2 ps) is left out of the written library, named on stderr and in the note, and must be listed on ``signoff/pending``. A cell whose every arc is left out is not written. ``make grids`` then proves the unit grid (see Unit grid proof).

A cell that is not a chain (sky130A's nand2_1) is swept on its discovered arcs, one for each side state, at every corner, the scaled ones included. Its simulation windows take the slowest conducting series path of each stage after every arc's edges, the sum of W_unit / W over the path's devices. An edge whose final state leaves a stack's inner node joined to the output through a conducting device, with no conducting path of its own to a rail, runs for at least the kit's stack hold (40 ns on sky130A), because that node then charges below threshold long after the output has switched: nand2_1's output rising on B falling with A high settled into the 1 nA band 22.7 to 25.5 ns after the ramp's start at the corners of its grid, whatever the load (runs of 100 ns in the working tree at commit 7abcbdf, 2026-12-20). A pin that sensitises the output in one state gets one timing group without ``when``. A pin of several states gets a group for each, with its ``when`` and ``sdf_cond``, and a default group without ``when`` that carries the slowest state's tables.

Liberty and notes
-----------------

``quince scale`` writes ``DIR/CORNER/CELL.lib``, a complete library with one cell, and ``DIR/CORNER/CELL.d``, a make dependency list naming the netlist, the kit's model library and the files it includes, the deck templates, the Tcl sources and the shipped Liberty and LEF that were read, followed by the library-level digest, the extrapolation flag and the refinement figures. The prepared model file under ``build/kits/`` is not named, because it has no make rule, and every file that a note names either has a rule or is a source. ``quince merge DIR/CORNER -cells LIST`` joins the files of the listed cells, whose digests must agree, into ``DIR/CORNER.lib``. It refuses a file in the folder that is not on the list, a listed cell without a file, and a file whose cell is not the one its name gives. Templates are named after their index vectors, so one name always means one grid.

Every signal pin carries ``related_power_pin`` and ``related_ground_pin``, and every ``leakage_power`` group a ``related_pg_pin``, by the kit's pg types (``primary_power`` and ``primary_ground``). An input takes the cell's primary rails. An output takes the rails that the stage driving it reaches through its channels in the netlist, and a cell whose output stage reaches no primary power or ground rail, or more than one, is refused before any run.

Pins carry the limits of their own written tables, as the kit's Liberty does, so that an STA flags a slew or load past the characterised range instead of extrapolating. An input's ``max_transition`` is the last slew of the tables that read it. Where its arcs end at different slews the least is taken, so that no table that reads the pin is extrapolated, and an input whose arcs are all left out carries none. An output's ``max_capacitance`` is the largest load of its tables, and its ``max_transition`` the largest entry of its ``rise_transition`` and ``fall_transition`` tables. A scaled cell's limits are read from its scaled tables. These are limits of the model, not of the cell.

Own checks
----------

``make check`` runs these gates besides ``quince gates``:

======================= ==========================================================================
check                   method
======================= ==========================================================================
discovery               ``quince compare`` on the twelve first-release cells (see Discovery)
proven grids            ``quince grids``: every cell of the library has a grid file whose digests match, and the unit grid's proof matches the unit decks and the CI lines
Yosys mapping           ``quince mapping``: a 2-bit comparator mapped with the nominal library and proved equal to its RTL
======================= ==========================================================================

The mapping check (``yosys/map.tcl`` and ``yosys/prove.tcl``) reads the library with ``read_liberty -lib``, synthesises the design, maps it with ``abc -liberty``, and fails unless the mapped netlist uses at least two cell kinds of the library and no other cell. The proof models each cell that the netlist uses by the function that discovery finds in the kit's transistor netlist, not by the library's own ``function``, which ABC has already trusted, and proves the mapped netlist equal to the RTL with a miter and SAT. A counterexample, a solver that gives up, a design with state, or a missing line of Yosys's output fails the check.

``quince gates`` runs the own gates of a corner and fails when one misses, cannot run, or has nothing to judge. At the nominal corner these are cross-checks of the unit figures against a second simulation, at the first slew of the grid, each within a factor of 1.25:

===================== ===========================================================
figure                second simulation
===================== ===========================================================
Qe1                   the unit inverter's rise_capacitance times VDD
tfre1, each edge      the transition added by two unit loads, halved
tde1, each edge       the delay added by two unit loads, halved
tfri, each edge       the unit inverter's transition table taken to no load
tdi, each edge        the unit inverter's delay table taken to no load
Qi, rising output     the unit inverter's rise_power at its smallest load, over VDD
Vm                    a 10 us transient ramp
===================== ===========================================================

At a scaled corner the gate is the chain playback. Each scaled delay and transition table of every chain cell is held against direct ngspice runs of the cell at the corner, at its four grid corners, its middle grid point, the largest slew at the middle load, the midpoints of its last interval in each axis, and the anchor refinement's worst midpoints of that table, which the note of the cell records. A table misses where its worst point is off by more than 5 % or 2 ps, whichever is larger. Each point is also computed by the model alone (M_c, no anchor) and by the scaling with equation (7)'s line through efforts 0 and 1 in place of the effort tables, and all of them go to ``build/gates/playback-CORNER.tsv``, from which ``make report`` gives the model's own error in its two steps.

``make check`` runs the gates at tt_100C_1v65 and tt_n10C_1v75, which signoff also judges, and at tt_050C_1v55, a corner inside the unit grid where the driven table's two fastest rows pool. That corner holds buf_8 alone, because inv_1's scaled rise_transition misses there (``signoff/pending``), and signoff judges every cell of a configuration at every corner.

The chain energy gate holds each scaled cell's rise_power and fall_power tables against direct runs at the corner, at the first and last slew of the grid and three loads (the first, and those nearest 50 fF and 1 pF), both edges. A direct figure is VDD times the supply charge less leakage, less C_L VDD² on a rising output. A point misses past the kit's bound (7 fJ on sky130A, one unit-inverter load's charge times VDD at the nominal corner, rounded down, which every run checks against the anchor's own Qg). Three earlier rules are printed beside each point and are not judged: the ratio of internal energies, the whole-energy ratio, and the lines of Qi and Qe1. Every point goes to ``build/gates/energy-CORNER.tsv``.

The review cases part of ``make check`` runs ``tests/review.test``: chain cells that review runs scaled to corners CI does not use (buf_8 at 1.95 V, 125 C, buf_16 and buf_4 at 1.90 V, 110 C, and all three at 1.55 V, 50 C), each judged at the review's points on the model before any fallback and on the Liberty that ``quince scale`` writes after it, against direct runs. A model case that misses is a listed miss on ``signoff/pending``; a written case must pass. The figures go to ``build/review/cases.tsv`` and into the report.

Temperature inversion
---------------------

``quince inversion -kit K`` looks for the supply at which the unit inverter's delay into one unit load, at the grid's first slew, stops growing with temperature. The slope is the delay at 125 C less that at -40 C. The kit's figure is the slope of the mean of the rise and fall delays, as a chain or ring of inverters sees it, and each output edge gets a line of its own.

The fit answers inside its span of supplies (1.40 to 1.95 V on sky130A's CI grid), bisecting to 5 mV. Where the sign does not change there, direct benches go on from each end of the span in steps of a twentieth of the nominal supply, down to half the nominal supply and up to the kit's rated supply plus 10 % (0.90 to 2.145 V on sky130A), and a change between two steps is bisected with direct benches to 5 mV. A direct bench is the fit's own deck and load, the ramp-driven effort deck at h = 1 with Qg from the unloaded decks at the table's slews, but each window is held open for 30 times the expected delay and its largest step is a hundredth of it. The expected delay is the larger edge delay of the nearest point already run at that temperature, the fit counting as run over its span, because at half the nominal supply at -40 C the unit's rise delay is about 10 ns on sky130A, 120 times its value at 1.40 V, and the grid's windows end about 1 ns after the ramp. The grid's decks keep their own windows.

The answer is checked against direct benches a supply step either side of it. Each slope must be at least 0.5 ps in size, and the two must differ in sign, because within a few millivolts of the answer the slope is smaller than the fit's own difference from a bench. An unmet check is printed on the answer's check line with its reason. An edge whose sign never changes in the whole range is written as such, with its slopes at both ends. Below each answer, every supply whose slope was read is listed with its source, and a supply outside the fit's span is said so on its line. The fit's extrapolation flags are printed at the end and on stderr.

On sky130A (``quince inversion -kit sky130A`` in the working tree at commit 6d1465e, 2026-12-21, 442 ngspice runs and 71 s of ngspice on two workers from an empty cache of its own decks), the kit's figure changes sign at 1.9006 V in the fit, but its check is unmet, because the direct slope 0.09 V above it is +0.374 ps (``signoff/pending``). The fall edge changes sign at 0.9964 V, found by direct benches below the fit's span and met by its check (-29.2 ps at 0.906 V, +5.5 ps at 1.086 V). The rise slope stays negative from 0.90 V (-10.08 ns) to 2.145 V (-2.71 ps).

Pending list
------------

``signoff/pending`` is the one list of what is not met. Each row is a key and a plain reason. It holds every cell, corner, part, check and fault of the specification that is not built yet, the later release's sequential cells, sky130_fd_sc_hdll twins and driver sizing by equation (10) among them (``quince:later:...``), and every cell, arc or corner left out of a written library with its measured error. A test that fails and is kept as a known miss is listed as ``quince:test:NAME``, and ``tests/all.tcl`` fails on any other failure and on a listed test that passes. ``quince pending`` prints the list in ``make check`` and fails when an accuracy gate stands on it (an own gate keyed ``quince:gate:...``, or signoff's arcs or reference check). No release is cut while the list holds a row.
