Design review
=============

Before design work the architecture went to reviewers who had only the requirements and the architecture, and the changes to it made while building went the same way to a reviewer who had no part in them. Each row gives the failing case, its severity in the architecture as it then stood, the fix or the reason for none, and the test or run that covers it. A row whose test comes with a later part says so, and that part stands on ``signoff/pending``.

First architecture
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - buf_8 scaled from 1.80 V, 25 C to 1.65 V, 100 C by one ratio for all slews: the fall-delay ratio runs from 1.12 at 10 ps to 0.94 at 1.5 ns, so grid points came out 13 to 17 % slow, and the rise delay at 5 ns and 0.5 fF changes sign.
     - serious
     - Unit benches at every slew of the kit's grid; each chain stage takes the unit figures at its own input slope; delay is split into the ramp's travel to Vm and a scaled response.
     - The unit benches run at every slew now (``make units``). The chain playback and the buf_8 test at 0.01, 1.7748 and 5 ns come with the scaling, a later part.
   * - 2
     - buf_8's fall transition at 1.75 V, -10 C, 20 and 80 fF, with unit figures from a 100 ps driver: model ratio 0.969 and 0.942 against 1.010 and 0.994 in ngspice.
     - serious
     - As for 1.
     - signoff on ``sky130-scaled.toml`` and the chain playback, with the scaling (later part).
   * - 3
     - Chain energy scaled by one ratio for all slews missed by 7 to 51 fJ at buf_8's 1.77 and 5 ns slews, and a fixed 4 ns charge window at 1.077 pF lost 8 to 19 fC.
     - serious
     - Charges at every slew; every charge window ends by the settling rule; the energy check uses the first and last slew.
     - ``settle-1`` in ``tests/benches.test`` (inv_1 into 1 pF at 1.5 ns, where a 4 ns window loses more than a tenth of the charge). The energy check comes with the scaled corners.
   * - 4
     - ABC refuses libraries of one or two cell classes, and synthesis turns a path of three buffers into a wire.
     - serious
     - Every library holds the unit inverter and NAND2; path designs instantiate the buffers and the three-state cell.
     - The Yosys mapping check, with nand2_1 (later part).
   * - 5
     - ebufn_2 with A = 1 and TE_B rising: Z stays near VDD for 20 ns, so the disable measurement fails and signoff, which skips disable arcs, judges nothing.
     - serious
     - A disable bench with a 10 kOhm pull to the opposite rail, scalar transitions, and an own check by a second simulation.
     - The three-state disable check on ebufn_2 (later part).
   * - 6
     - ``quince merge`` at sky130A tt refused two of three files, because a header digest that covered templates differed between grids.
     - serious
     - The digest covers library-level attributes only; templates are named after their index vectors and kept once.
     - ``tests/liberty.test``: a merge of cells with different grids succeeds, and a file with a time unit of 1ps is refused in either sort order.
   * - 7
     - sg13g2_buf_16 sized with W multiplied by ng: k = 36 and 256 and f = 7.11, against 6, 16 and 2.67.
     - serious
     - W times m on every kit, nfin times m on asap7.
     - ``tests/discover.test`` on buf_8 from the kit's SPICE and CDL, and ``kits-chain-1`` to ``kits-chain-7`` in ``tests/kits.test``: sg13g2_buf_16 gives k = 6 and 16 and f = 2.67 from its SPICE and CDL, and BUFx12f_ASAP7_75t_R gives k = 4 and 12 from 12 and 36 fins against INVx1's 3, with the same stages from the CDL and the .sp.
   * - 8
     - A scaled corner whose chain cells all miss is left out, signoff then has nothing to judge and passes, and the own gates were not in the verdict.
     - serious
     - ``make check`` fails when an own gate misses, cannot run, or has nothing to judge.
     - ``gates-empty-1`` to ``gates-empty-4`` in ``tests/gates.test``.
   * - 9
     - A fix to taper.tcl, or a patch on units.tcl, rebuilt nothing, because notes named only netlists, models, the fit and decks.
     - serious
     - Notes name the Tcl sources and the shipped Liberty and LEF; each fault's build remakes what the patched file feeds.
     - ``note-1`` and ``make-1`` in ``tests/benches.test``; the Qe1 fault comes with the unit fit.
   * - 10
     - buf_8 at tt, A rising, on the kit's grid: bilinear interpolation between 1.775 and 5 ns misses by 5 to 20 %.
     - serious
     - Points are added where the midpoint error is largest until every midpoint is within half the bound, at most eight an axis.
     - ``tests/sweep.test`` (interpolation off the grid and in the last interval, a midpoint just past and just inside half the bound); signoff's arcs between points at tt_025C_1v80 in ``make check``.
   * - 11
     - ``quince units -temp {0 25 100}`` and a scale at 125 C gave no extrapolation flag; a one-temperature grid gave a singular fit; the fit file was keyed by kit and process only.
     - minor
     - Flags at both ends of both axes, three points an axis at least, the grid's digest in the file name.
     - The units table is named by its grid's digest now; the flags and the refusal come with the fit (later part).
   * - 12
     - The budget gave 4 and 15 minutes to anchor and non-chain sweeps, where measured costs give about 9 and 23.
     - minor
     - The budget uses measured costs and the CI log prints each part's time.
     - ``make check`` prints each part's wall time and ngspice run count.

Second reading of the architecture
----------------------------------

These cases were found by reading the architecture and the specification, without simulation. Rows 14 and 16 give figures measured since on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 13
     - The disable check runs ``decks/disable.sp`` a second time, so the cache returns the same number, and a doubled time or swapped edges in the template pass.
     - serious
     - The check uses a separately written deck, run without the cache, that disables the output once from each rail and compares each with the matching edge in the Liberty.
     - Not built yet; the rule stands in the pending row of the disable bench.
   * - 14
     - tdi at sky130A's 5 ns slew is mostly the ramp's travel to Vm and crosses zero within the grid, which one power law cannot follow. Measured at 1.80 V, 25 C: the unit's fall delay is -44 ps at 1.5 ns and -354 ps at 5 ns.
     - serious
     - The fit takes tdi less the ramp's travel to Vm, with Vm fitted to about 0.4 mV.
     - Not built yet; the rule stands in the pending row of the fit.
   * - 15
     - The path design of each kit uses a221oi_1, ebufn_2 or mux2_1, which the scaled libraries do not hold, so the path check cannot run at a scaled corner.
     - serious
     - A second path design for the scaled corners, of the buffer, inverter and NAND2 only.
     - Not built yet; it stands in the pending row of the paths.
   * - 16
     - The CI budget left out most refinement runs and came to about 62 minutes.
     - serious
     - Power and capacitance come from the delay runs, model files are included one by one (see 17), and the step and length rule (see 21) cut the time of a point. The refinement runs in CI, because it fits: the whole ``make check`` on two workers is given in the sky130A report.
     - The part times of ``make check``.

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 17
     - Loading sky130A's tt section through ``.lib`` took 5.16 s an ngspice process, against 0.23 s for the same files as plain includes (``make bench`` at commit 6ab531e172d5, 2026-12-20).
     - minor
     - The section's files are included one by one from a prepared file under ``build/kits/``; ``make bench`` prints both load times.
     - The engine's cache key follows the includes (``engine-cache-2`` and ``engine-cache-3``).
   * - 18
     - The settling rule of 1 % of the leakage is never met: after inv_1 drives 1 pF high the supply current decays through tens of pA with a time constant of about 200 ns, towards 1.9 pA.
     - serious
     - The band is 1 % of the leakage or a kit floor of 1 nA, whichever is larger, and a run that ends outside it fails.
     - ``settle-1`` and ``settle-2`` in ``tests/benches.test``.
   * - 19
     - A copy of the cell held in the final state doubled the devices of every transient.
     - minor
     - The leakage after an edge comes from the leakage bench.
     - ``leakage-1`` in ``tests/benches.test``; signoff's leakage and energy items.
   * - 20
     - Leakage at ngspice's default gmin of 1e-12 was 45 pW for buf_8 with A high, where 9.8 pW flows at 1e-15.
     - minor
     - Every deck and signoff's ``[spice]`` options use gmin=1e-15.
     - signoff's leakage items at tt_025C_1v80.
   * - 21
     - A fixed largest step of a twenty-fifth of the ramp took 300,000 steps for a 10 ps ramp into 5 pF, and a step of a tenth of the output time constant missed a fast output after a 5 ns ramp by 9 %.
     - serious
     - The largest step is a tenth of the larger of the fastest output time constant and the ramp over 20 to the power of the stage count; the run ends ten slow time constants after the ramp.
     - ``step-1`` in ``tests/benches.test``: inv_1 at the corners of its grid within 0.5 % of a step ten times smaller.
   * - 22
     - The fault netlist with buf_8's output stage twice as long was sized 16 by gate area, so its windows were a quarter of what its drive needs, and the first stage, now driving twice the gate area, had no time of its own in the window. The run ended before the supply settled.
     - serious
     - Windows sum a time constant for every stage, with drive by W/L and the next stage's gate by W·L.
     - The ``long_output_stage`` fault in ``signoff/sky130.toml`` builds and is caught.

Review of the changes
---------------------

The changes 17 to 22 and the unit benches were given to a reviewer with only the requirements, the architecture and the changes. The reviewer ran ngspice on the extracted buf_8 and inv_1 and on the kit netlists of a221oi_1, ebufn_2 and nand2_1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 23
     - a221oi_1 with A1 falling (A2 = 1, B1 = 1, B2 = 0, C1 = 0) at 10 ps into 0.0549 pF: sized 5 by width, the run ends at 2.76 ns with the output at 1.54 V, and its current enters the 1 nA band only at 20.4 ns because of the three-PMOS stack. ebufn_2 with A rising into 0.128 pF ends at 7.09 ns and settles at 8.5 ns.
     - serious
     - Non-chain cells take the slow time constant of their slowest sensitised path, the window resistance times the sum of W_unit / W over its series devices. Chains already sum their stages (row 22).
     - With the sweeps of non-chain cells (later part); the rule stands in their pending rows.
   * - 24
     - Proving every midpoint of buf_8's refined 13 by 11 grid takes 525 points an edge, not the 140 the budget counted, which would put the whole first release at 59 to about 148 minutes of CI.
     - serious
     - For this issue's two cells CI refines afresh: ``make check`` on two workers is timed in the sky130A report. Before the other cells join CI, the refined index vectors are to be committed from a release run and CI is to sweep those grids with a fixed sample of midpoints.
     - The part times of ``make check``; the change of method stands on the pending list.
   * - 25
     - At the 5 ns slew the unit inverter's Qe1 per cycle is 2.75 fC against Cin VDD of 4.36 fC (a factor of 1.59), and the falling output's effort charge is negative from about 0.5 ns, so h = C_L VDD / (kn Qe1) is unbounded on that edge.
     - serious
     - The Qe1 cross-check is judged at the smallest slew, where it gave a factor of 1.068 (``make gates`` in ``make check`` at commit 8e4eb6df5e55, 2026-12-20). The scaling is to take h from the rising output's effort charge at the smallest slew and use the per-slew, per-edge Qe1 in the energy sum only.
     - ``quince gates`` at tt_025C_1v80; the scaling (later part).
   * - 26
     - Dropping ``decks/cap.sp`` leaves ebufn_2's Z without a capacitance measured with the driver off.
     - minor
     - A capacitance bench with TE_B = 1 comes with ebufn_2, with a one-point second simulation.
     - ebufn_2's pending row.

The reviewer could not break the model loading (17), the leakage from the leakage bench (19), or the step rule (within 0.8 % on transition and 0.2 % on delay and charge for inv_1 at 1.5 and 5 ns).

Review of the sky130A foundation
--------------------------------

The foundation as built was run on a clean clone with an empty HOME, used as a new user would use it, and read whole, and the figures that signoff does not simulate again were compared at one point each with separately written ngspice decks. Each row below is a case that failed in that review. Severity is that of the fault in the foundation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 27
     - One cached delay of inv_1 edited by 0.8 % was served, and ``quince scale`` wrote the edited ``cell_rise``, because an entry's end line repeated the key and nothing checked the values.
     - serious
     - The end line carries a sha256 of the values above it. An entry whose digest is missing or differs is refused with its path.
     - ``engine-cache-6`` (one digit changed), ``engine-cache-7`` (end line removed) and ``engine-cache-8`` (end line without a digest) in ``tests/engine.test``.
   * - 28
     - A capacitor card without its second node made ngspice ignore the card and go on, and the input capacitance came out 1.9 % low with exit 0.
     - serious
     - Any ngspice line that says a card was ignored, or a model or subcircuit was not found, fails the run with that line and the deck.
     - ``engine-cards-1`` to ``engine-cards-3`` and ``measure-cards-1`` to ``measure-cards-3``.
   * - 29
     - ``-vdd 1.8 -temp 25.0`` re-ran 1,336 runs that ``-vdd 1.80 -temp 25`` had made, and an edit to a comment of ``decks/arc.sp`` re-ran 1,334.
     - minor
     - Every number goes into a deck as ``%.12g``, supplies and temperatures are put in that form when a command reads them, and the cache key drops the deck's comment lines.
     - ``key-spelling-1`` and ``key-spelling-2`` in ``tests/benches.test``; ``engine-key-1`` and ``engine-key-2``.
   * - 30
     - ``quince units -vdd 0`` and ``-vdd -1`` ran ngspice for 7 s and ended in a measure error.
     - minor
     - A supply at or below zero, a value given twice (in any spelling) and a value that is not a number are refused before any run.
     - ``conditions-1`` to ``conditions-9`` in ``tests/scale.test``.
   * - 31
     - A read-only output folder gave a Tcl stack trace after every run of the sweep had finished.
     - minor
     - ``scale`` and ``units`` write a probe file into their output folder before the first run, and every write failure is one line naming the path.
     - ``writable-1`` (a folder that is a file, refused with no ngspice process started) and ``writable-2``.
   * - 32
     - A stray inv_2 file placed in ``out/tt_025C_1v80/`` from outside the build went into the merged library that signoff reads.
     - serious
     - ``quince merge`` takes the cell list from its caller (``-cells``, which make fills from ``$(CELLS)``) and refuses any other file, a listed cell without a file, and a file whose cell differs from its name.
     - ``liberty-merge-13`` (stray file refused by name), ``liberty-merge-7``, ``liberty-merge-9`` and ``liberty-merge-14``.
   * - 33
     - After ``rm -rf build``, ``make lib`` stopped with no rule for ``build/kits/sky130A/models-tt.spice``, which every note named.
     - minor
     - A note names the kit's model library and the files it includes in place of the prepared copy, so every file it names has a rule or is a source.
     - ``make-2`` in ``tests/scale.test`` (notes of a built copy, its ``build/`` removed, then ``make -n lib``) and ``note-1``.
   * - 34
     - ``boolean.tcl`` stood in the source list but did not exist, and was silently left out of loading and of the notes.
     - minor
     - A missing source is an error, and the unbuilt name is out of the list until discovery adds the file.
     - ``sources-1`` and ``sources-2``.
   * - 35
     - ``slew_derate_from_library`` was applied inverted: at 30 and 70 % and a derate of 0.5 a table slew of 0.1 ns drove a ramp of 0.5 ns where 0.125 ns is right, and 0.05 ns between thresholds was written as 0.025 ns where 0.1 ns is right. The kits ship a derate of 1, so no written figure was wrong.
     - serious
     - The ramp lasts slew times derate over the threshold span, and a measured time between thresholds is divided by the derate, in one place for the NLDM and unit benches.
     - ``derate-1`` to ``derate-4`` in ``tests/benches.test``, with the two hand-calculated figures.
   * - 36
     - The leakage of the charge window switched states at the ramp's start plus the delay, 4.2 ns before the output's midpoint at the 5 ns slew, and the leakage before the edge was read from the transient's first point, while the manual gave the output's midpoint and the leakage bench.
     - minor
     - The window switches at the measured output midpoint (``tmid``), and both leakages come from the leakage bench.
     - ``leak-share-1`` (a hand figure of 0.51127 aC at the 5 ns slew), ``leak-share-2`` and ``leak-share-3`` (inv_1 at 5 ns, where the midpoint lies 4.1667 ns after the ramp's start plus the delay).
   * - 37
     - Written pins carried no ``related_power_pin`` or ``related_ground_pin``, ``leakage_power`` no ``related_pg_pin``, and outputs no ``max_capacitance``.
     - minor
     - Rails by the kit's pg types, an output's from the stage that drives it in the netlist, found before any run. ``max_capacitance`` is the largest load of the output's written tables.
     - ``rails-1`` to ``rails-4`` (a cell whose output stage reaches only the n-well is refused), ``largest-load-1`` and ``largest-load-2``, ``liberty-write-rails-1``, and ``sample-1`` on the committed sample.
   * - 38
     - ``report.tcl`` turned a slew into ps by multiplying by 1000, which is wrong in a library whose time unit is not 1ns.
     - minor
     - The header's ``time_unit`` sets the factor.
     - ``report-ps-1`` (a 1ps header gives the same ps figure) and ``report-ps-2``.
   * - 39
     - The kit median, worst arc error and part times in the report named the commit of ``make report``, not the ``make check`` and signoff run that made them, and the design review and manual gave figures without a run.
     - minor
     - ``make check`` writes its commit (with ``+changes`` when the tree differs), date and start time at the head of ``build/parts.tsv``, the report names that run beside every figure that came from it, and it refuses a signoff report older than the run. Figures without a run were dated or removed.
     - ``report-parts-1`` to ``report-parts-5`` and ``report-run-1`` to ``report-run-3``.
   * - 40
     - The Qe1 cross-check was moved to the smallest slew after it missed at 5 ns (a factor of 1.585 against 1.25 in ``make check`` at commit 8e4eb6df5e55, 2026-12-20), so the failing case was swapped for one that passes.
     - minor
     - The 5 ns case is back as a test and stands on the pending list as a listed miss with its figure, beside the case at the smallest slew.
     - ``qe1-slow-1`` (a listed miss) and ``cross-1``.
   * - 41
     - ``engine-spiceinit-1`` compared a constant with the same lines typed again, ``energy-1`` was named as a second simulation but was one evaluation, and three tests in ``tests/liberty.test`` ran OpenSTA to repeat signoff's liberty check.
     - minor
     - ``engine-spiceinit-1`` reads the settings back from ngspice in a run folder the engine made, ``energy-1`` is ``load-charge-1``, and the OpenSTA tests are removed.
     - ``engine-spiceinit-1`` and ``engine-spiceinit-2``.
   * - 42
     - The references index cited two files that the project does not hold.
     - minor
     - The index names the project's own documents by title.
     - No test; the index was corrected.
   * - 43
     - ``extract.tcl`` carried two SPICE readers of its own, the fault build and the discovery test doubled buf_8's output stage by two different rules, ``units.tcl`` and ``sweep.tcl`` each filled ``decks/arc_point.sp``, and ``sweep::refine`` was 129 lines.
     - minor
     - ``extract.tcl`` reads through ``spice.tcl``, one builder (``tests/faults/long_output.tcl``) doubles the output stage for both, one filler (``sweep::point_text``) fills the point template, and the refinement is split into its evaluate, judge and split steps.
     - ``tests/extract.test`` (including ``extract-compare-kit-units`` and ``extract-compare-cell-case``), ``discover-length-1``, ``discover-length-6`` and ``discover-length-7``, and ``refine-1`` to ``refine-7``.
   * - 44
     - Progress counted each batch on its own and wrote carriage returns into CI logs, the README gave ``report`` without ``-parts`` and ``-kit`` as any kit, and a failed run's folder was neither named nor cleaned up.
     - minor
     - Progress names the cell and phase and counts the decks of the whole command, in whole lines when stderr is not a terminal. A failed run names its folder, which the next run of the same worker slot removes. The README is corrected.
     - ``engine-progress-1`` and ``engine-folder-1`` to ``engine-folder-3``.

The tapered-buffer model with effort tables
-------------------------------------------

The scaling of buf_8 and inv_1 to tt_100C_1v65 and tt_n10C_1v75 was built on the model that the design review of the scaling settled (its findings 17 to 19 and 22, rows 45 to 48 below), and three changes were made while building it (rows 49 to 51). The figures come from ``tests/scaling.test``, ``tests/benches.test`` and ``quince gates`` run in the working tree at commits 6eb7ea0 to e9d234c, 2026-12-20, on the extracted cells, with the unit figures measured at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 45
     - Equation (7)'s line through efforts 0 and 1, read at each stage's own slew, gives buf_8's fall transition into 1 pF at 1.65 V, 100 C 8.39 % short at 10 ps and 10.39 % short at 1.5 ns, because the output stage at an effort of about 52 is limited by its load.
     - serious
     - Each stage reads the effort tables (efforts 0, 1, 4, 16, 64 and 256) at its own slew and effort. The same points come out +0.04 % and +0.05 %.
     - ``scaling-dr17-1``, which prints the line beside the scaled result, and the chain playback, whose report gives the line's error at every point.
   * - 46
     - A stage after the first, read from a ramp-driven table, sees a straight ramp where its input is an inverter's output.
     - serious
     - Later stages read the driven table at the previous stage's transition. Its ramps reach 15 ns, so that its driver's transition (1.02 and 1.04 ns) passes buf_8's first-stage transition at the 5 ns slew (0.60 ns).
     - ``scaling-dr18-1`` (fall transition at 5 ns into 0.5 fF within 5 %), ``scaling-dr18-2`` and ``driven-1`` (the second stage reads the driven table), ``effort-reach-1``.
   * - 47
     - Qe1 at the 5 ns slew is 2.751 fC against a gate charge of 4.361 fC, so a load effort from Qe1 runs away on a slow edge.
     - serious
     - h = C_L VDD / (kn Qg), with Qg the charge into a unit inverter's gate over an edge, which is the same at every slew and edge within 0.026 % at 1.80 V, 25 C.
     - ``effort-qg-1`` and ``qg-1``.
   * - 48
     - buf_8's power at 5 ns into 1 pF and 50 fF scaled by the whole-energy ratio missed a direct run by up to 18.7 fJ (rising output at 1.75 V, -10 C), and by the lines of Qi and Qe1 by up to 149 fJ.
     - serious
     - Each stage's charge comes from the effort tables at its own slew and effort, and the power tables take the ratio of the model's internal energies. The worst of the eight points is 2.23 fJ against a bound of 7 fJ with the unit figures measured at each corner (commit e9d234c), and 3.07 fJ with the unit fit (``tests/scaling.test`` at commit 268f59a, 2026-12-20).
     - ``scaling-dr22-1``, which prints both earlier rules beside each point. The chain energy gate at three loads comes with the fit (pending).
   * - 49
     - inv_1's fall_power crosses zero within its table and between the corners: at 0.65 ns and 0.5 fF the model's internal energy is -0.41 fJ at 1.80 V, 25 C and +0.06 fJ at 1.65 V, 100 C, where the drain junctions' returned charge meets the short-circuit charge. No ratio exists there, and the ratio rule failed the scale.
     - serious
     - A power table whose model internal energy is not above zero at every point of both corners takes the model's change, X_a + (M_c - M_a), at every point. Other power tables keep the ratio. signoff's energy items pass at both corners (inv_1 5.462 fJ against 5.449 fJ at 1.65 V, 100 C).
     - ``scaling-additive-1``.
   * - 50
     - The architecture scales the timing and power tables only, so a scaled cell had no rule for its pin capacitance and leakage.
     - minor
     - Pin capacitance takes the ratio of the unit inverter's gate charge over VDD for each input edge. Each leakage state takes the ratio of a sum of k_i unit inverters, each at its stage's input level. signoff passes both at both corners. The worst is buf_8's leakage with A low at 1.65 V, 100 C, 151.9 pW against 118.2 pW in ngspice, a factor of 1.29 against 1.35.
     - signoff's leakage and capacitance items on ``signoff/sky130-scaled.toml``.
   * - 51
     - The architecture names a deck of its own for the chain playback, but a playback point is an NLDM point of the cell at the corner.
     - minor
     - The playback runs the NLDM bench (``decks/arc.sp``) through the same sweep as the anchor, with the cell's discovered arc.
     - ``gates-points-1`` to ``gates-points-3`` and the chain playback in ``make check``.

Proven grids, nand2_1 and the Yosys mapping
-------------------------------------------

Rows 52 to 55 take findings 13 to 16 of the design review of the proven grids into the build. Rows 56 to 58 are changes made while building them. The figures come from ``make grids``, ``make lib`` and ``signoff run signoff/sky130.toml`` run in the working tree at commits c540201 to 6b5e6f1, 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 52
     - Refining in CI cost 3.7 runs a kept point (buf_8: 1,052 runs for 286 points), and signoff's fault rebuild repeated it.
     - serious
     - Each arc's grid is proven once by ``quince refine`` and committed under ``grids/``; CI sweeps it at one run a point and edge (buf_8 286 runs, inv_1 360, nand2_1 552), and ``make check`` fails when a cell has no grid. ``make bench`` at commit c48e41d, 2026-12-20: buf_8's sweep on its grid ran 288 runs (its 286 kept points and the leakage decks) in 67 s on two workers from an empty cache, against 1,052 runs and 231 s for an inline refinement.
     - ``grids-check-1`` and ``grids-check-2``; the part times of ``make check``.
   * - 53
     - An arc whose grid records a worst midpoint past the full bound would still be swept and written.
     - serious
     - Such an arc is left out of the written library and named on stderr and in the note; a cell whose every arc is left out is not written.
     - ``grids-miss-1`` to ``grids-miss-4`` (just past and just inside the bound, and nand2_1's two arcs in both orders).
   * - 54
     - The chain playback at the scaled corners ran fixed points only, not the anchor proof's worst midpoints.
     - serious
     - The playback adds each table's recorded worst midpoints, read from the grid file.
     - ``grids-playback-1`` and the chain playback in ``make check``.
   * - 55
     - The cache key and the grid digest did not follow ``osdi`` lines of the ``.spiceinit``.
     - minor
     - Both follow every file that the deck or the ``.spiceinit`` includes or loads, and the digest also takes the ngspice version line.
     - ``grids-digest-1`` and ``grids-digest-2``.
   * - 56
     - The engine's key names the absolute paths of the models and netlist, so a digest made in one clone never matched another.
     - serious
     - The digest leaves the paths of included files out, since each file stands in by its hash; the cache key keeps them.
     - ``grids-digest-3``.
   * - 57
     - nand2_1 with A high and B falling: the output rises within 0.3 ns, but the NMOS stack's inner node charges below threshold through the A device, and the supply current enters the 1 nA band only 22.7 to 25.5 ns after the ramp's start at every corner of the grid, whatever the load. Every such run failed as unsettled.
     - serious
     - An edge whose final state leaves a stack's inner node joined to the output and cut from the rails runs at least the kit's stack hold (40 ns on sky130A). Other edges keep the window rule (they settled by 5.6 ns).
     - ``make lib`` on nand2_1 (552 runs, none unsettled); signoff's arcs on nand2_1 at all three corners.
   * - 58
     - A mapping proof that models the cells by the library's own ``function`` passes whatever that function says, because ABC mapped by it.
     - serious
     - The proof models each cell by the function that discovery finds in the kit's transistor netlist.
     - The mapping test with nand2_1's function written as ``(A&B)`` (``tests/faults/nand_as_and.patch``), which fails the proof.

The unit fit over supply and temperature
----------------------------------------

Rows 59 and 60 take findings 20 and 21 of the design review of the fit into the build, and rows 61 to 64 its findings 23 to 26. Rows 65 and 66 are changes made while building it. The figures come from ``quince units`` and ``quince gates`` run in the working tree at commits 0d9c30f to f4e8fbc, 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 59
     - An alpha-power fit of the unit figures left residuals of 16 to 23 % at grid points and missed at the unseen corners.
     - serious
     - Natural cubic splines of ln(time) in supply at each grid temperature, then in temperature (tcllib math::interpolate), delays as their response after the ramp's travel to Vm, charges and Vm without the logarithm. Off the grid the fit continues along the spline's end slope and flags the point.
     - The unit fit playback at both scaled corners in ``make check`` (worst 0.74 of its bound at 1.75 V, -10 C); the spline, response and flag tests in ``tests/units.test``.
   * - 60
     - The full sky130A grid costs about 28 s a point.
     - serious
     - CI measures a grid of six supplies and the release grid's five temperatures (rows 65 and 66), the release seven supplies. Its time on two workers is in the units part of ``make check``.
     - The units part's wall time and runs in ``make check``.
   * - 61
     - Charges in the effort tables need the settling hold in every unit deck.
     - serious
     - Every unit deck ends by the settling rule and fails when its current is still outside the band.
     - The units part's time in ``make check``.
   * - 62
     - At -40 C 1 % of a unit inverter's leakage lies below what ngspice resolves.
     - serious
     - The band is 1 % of the leakage or the kit's 1 nA floor, whichever is larger.
     - ``settle-cold-1``: at 1.40 V, -40 C, the 5 ns slew and effort 256 the deck settles, and the same deck held to nine tenths of its settling time fails.
   * - 63
     - A spline needs three points, so a grid of three temperatures cannot drop one for the hold-out.
     - serious
     - The hold-out drops an interior line wherever three remain and says so where none can be dropped, naming the unit fit playback as that axis's check.
     - The hold-out report of ``quince units``; its tests in ``tests/units.test``.
   * - 64
     - No written table reads Qe1, so its fault no longer reaches the energy check.
     - serious
     - ``tests/faults/qe1_in_pC.patch`` is caught by the Qe1 cross-check at the grid's first slew, by a factor of about 1e12 (a clean build gives 1.068).
     - The ``qe1_in_pC`` fault in ``signoff/sky130.toml``.
   * - 65
     - On the grid of 1.40 to 1.95 V by -40, 25 and 125 C the fitted fall delay of the ramp table at the 5 ns slew and one unit load came out 13.28 ps against 10.22 ps at 1.65 V, 100 C, 1.53 times the unit fit playback's bound, because that delay is a small difference of a 298 ps response and 288 ps of ramp travel.
     - serious
     - sky130A's CI grid carries 85 C as a fourth temperature. The same point then gives 10.51 against 10.22 ps (+2.88 %, 0.15 of the bound), and the grid costs 312 s on two workers against 264 s.
     - The unit fit playback at tt_100C_1v65 in ``make check``.
   * - 66
     - On that four-temperature grid the fitted leakage of the unit inverter with its input low came out 1.26e-14 A against 8.0e-15 A measured at 1.75 V, -10 C, because its logarithm bends sharply between -40 and 25 C, and inv_1's scaled leakage in that state then missed signoff's factor of 1.35 (0.02265 pW against 0.01395 pW).
     - serious
     - sky130A's CI grid carries 0 C as well, the release grid's five temperatures. The fitted leakage is then 8.99e-15 A (1.12 times), signoff's leakage items pass at both scaled corners, and every unit fit playback item stays within half its bound.
     - signoff's leakage items on ``signoff/sky130-scaled.toml`` in ``make check``; the units part's time there.
   * - 67
     - The digest listed the hashes of included files in the order of their paths, and the prepared model list under ``build/kits/`` names the kit's files by path. A clone whose path sorts before the kit's folder put that list's hash first, so every committed digest failed there, and CI failed in ``grids-check-2``, ``grids-miss-2`` to ``grids-miss-4``, ``scale-fail-1`` and the scaling tests.
     - serious
     - The digest's include cards keep their card and section but drop the file name, an included file that includes others is hashed in that same form, and the hashes are sorted by value. The grids were proven again by ``make grids`` (every run from the cache) to write the new digests.
     - ``grids-digest-4`` (folders ``a`` and ``z`` on either side of a shared file, and a model list that names its own folder) and ``grids-digest-5``; ``make grids-check`` in a clone whose path sorts before ``$PDK_ROOT``.
   * - 68
     - ``writable-1`` in ``tests/scale.test`` ran ``quince scale`` in the test interpreter with a scratch cache and left it set, so the CI unit grid that ``tests/scaling.test`` measures went to that scratch folder, and the units part of ``make check`` ran its 4,112 runs again.
     - minor
     - The test gives the cache back, and ``tests/scaling.test`` names the project's cache before it measures.
     - The units part's run count in ``make check``.

Scaling at every corner inside the unit grid
--------------------------------------------

A review run on the landed build (2026-12-20) scaled chain cells outside CI at corners that CI never used, and rows 69 to 74 are its cases. Rows 72, 75 and 76 take findings 31 to 33 of the review of the changes after the first scaled build into the build. Rows 77 and 78 were found while building the repair. The figures come from ``quince units``, ``quince gates`` and the tests run in the working tree at commits 315f7ae to 5d84f20, 2026-12-20, on the CI grid's fit of that build.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 69
     - ``quince scale`` of buf_8 at 1.55 V, 50 C (buf_4 and buf_16 the same) failed with "driven fall table: axis is not increasing: 4.925e-11 4.905e-11 7.85e-11 ..." and wrote nothing.
     - serious
     - The driven table's rows whose arriving transition does not increase are pooled into their mean as one arriving edge (row 70), and ``make scaled`` builds buf_8 at tt_050C_1v55.
     - ``scaling-map-2`` (the fitted fall table at 1.55 V, 50 C arrives faster on its second row, and buf_8 reads it pooled); the chain playback and energy gates at tt_050C_1v55 in ``make check``, where buf_8's worst table is at 0.64 of 5 % or 2 ps and its worst energy +3.47 fJ of 7 fJ.
   * - 70
     - The fit alone on a map of 0.05 V by 15 C over the CI grid gave a driven fall axis that does not increase at 46 of 144 corners, always between the two fastest ramps (10 and 53 ps), by up to 0.91 % (1.50 V, 80 C), and the model refused all 46 for buf_8.
     - serious
     - Pooling was chosen over a monotone search on the ramp slew. At the 10 of 30 grid points whose measured fall axis does not increase, the two rows' driver transitions lie within 0.90 % of each other, and the unit inverter's transitions within 0.21 % and delays within 0.48 % at every effort, so the rows are one arriving edge. Pooling leaves a table whose axis increases as it is, so no figure at tt_100C_1v65 or tt_n10C_1v75 moved, while a search along a flat stretch has no single answer. Rows that would pool across more than 2 % of their largest transition fail as a garbled table.
     - ``scaling-map-1`` (144 corners, buf_8 and a chain of sizes 1, 4 and 16, both model modes, every table of buf_8's proven grid: 0 refusals, against 46 corners refused before); ``pool-1`` to ``pool-11`` in ``tests/taper.test``, including a fall just inside and just past 2 %, a back-merge over three rows, and the pooled table read off the grid in both axes.
   * - 71
     - A skewed chain (sky130_fd_sc_hd__clkinv_2, any clkbuf or clkinv) at a corner other than the nominal one was refused, "skewed chains are not scaled", after its anchor corner had been swept and refined.
     - serious
     - The skew is read from discovery before any run. A skewed chain is swept directly at the corner on its proven grid (or refined inline without one), as a cell that is not a chain is, and the command says so on stderr, in a Liberty comment and in the note.
     - ``skew-command-1`` (clkinv_1 written at 1.65 V, 100 C on its proven grid, 266 runs) and ``skew-scaled-1`` (``quince::scale::scaled`` refuses clkinv_1 with no ngspice process started).
   * - 72
     - Discovery compared a stage's sizes by output edge to a part in 1e9, so sky130_fd_sc_hd__buf_1 (0.79 and 0.80) and buf_2 (0.640 and 0.646) counted as skewed. This is also finding 32.
     - minor
     - A stage is skewed when its sizes by output edge differ by more than 5 % of the larger.
     - ``discover-skew-3`` and ``discover-skew-4`` (4.99 % and 5.01 % apart, with either side the larger) and ``discover-skew-5`` (buf_1 and buf_2 not skewed, clkinv_1 skewed).
   * - 73
     - buf_8's leakage at tt_100C_1v65 was written as 139.8 and 160.5 pW against signoff's 118.2 and 136.4 pW (+18 %), because it was the anchor's leakage times a ratio of fitted unit leakages, which follow an exponential of temperature poorly between the grid's temperature lines.
     - serious
     - A scaled corner's leakage is measured there, from an operating point in each input state, for every cell. A state without a current, or a value that is not a number, fails the cell. Pin capacitance keeps the ratio of the unit's gate charge.
     - ``scaling-leakage-1`` (buf_8 at 1.65 V, 100 C carries a direct leakage run's 118.22 and 136.39 pW), ``scaling-leakage-2`` (a separate deck gives 118.21689 pW), ``leak-read-1`` to ``leak-read-4``; signoff's leakage items on ``sky130-scaled.toml``. The scaled part of ``make bench`` (``quince bench -scaled "1.65 100"`` from an empty cache, working tree at commit 05c4257) gives the operating points' cost as 0.6 s of ngspice, 0.21 % of a direct characterisation of inv_1 and buf_8 there.
   * - 74
     - The written Liberty had no ``max_transition``, so a 5 ns input on buf_4 or inv_8, whose grids end at 1.5 ns, extrapolated the last interval in silence (inv_8's cell_fall at 5 ns and 52 fF was 123 ps off at the nominal corner).
     - serious
     - An input carries ``max_transition``, the least last slew of the tables that read it, and an output ``max_capacitance`` and ``max_transition``, the largest entry of its transition tables, a scaled cell's from its scaled tables.
     - ``last-slew-1`` to ``last-slew-6`` and ``largest-transition-1`` to ``largest-transition-7`` in ``tests/scale.test`` (unequal values in two arcs and in two tables of one arc, in both orders, and missing or garbled tables); ``scaling-limits-1`` (buf_8 at 1.65 V, 100 C); signoff's liberty check, which reads every written library with OpenSTA.
   * - 75
     - The budget gave 47 minutes, where a221oi_1 has 21 side states and the remaining parts were measured at 134 s, so the first release came to 52 to 56 minutes, short of the ten-minute margin (finding 31).
     - serious
     - The budget is taken from measured part times. This change adds the map test, the tt_050C_1v55 corner, clkinv_1's direct sweep and the leakage operating points. ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores, took 2,238 s at commit 138ca16 (tests 1,422 s with 7,878 runs, unit grid and fit 265 s, scaled corners 171 s, own gates 112 s, signoff 203 s), against 2,140 s at commit c8d78bd on the same machine and cores (tests 1,355 s), 2026-12-20. The margin for the ihp-sg13g2 cells is won back with the ihp-sg13g2 unit grid, by measured changes.
     - The part times of ``make check`` on two workers.
   * - 76
     - The architecture gave sky130A's CI temperatures as -40, 25 and 125 C, while the build runs five (finding 33).
     - minor
     - None needed in the build, whose ``UNIT_TEMPS`` hold -40, 0, 25, 85 and 125 C (rows 65 and 66).
     - None needed.
   * - 77
     - inv_1 scaled to 1.55 V, 50 C gave a rise_transition of 0.1343 ns at 0.282 ns and 6.54 fF, a grid point of its proven grid, against 0.1274 ns in a direct run (+5.46 %). The model's ratio to the anchor is 1.162 where direct runs give 1.101, because the effort table is read linearly between its slews of 0.2236 and 1.5 ns and its efforts 1 and 4, and the transition bends there in a way that differs between the two corners. Unit benches at more points showed that efforts 2 and 8 alone bring the ratio to 1.145, and a slew of 0.5 ns with efforts 2 and 8 to 1.127. buf_8 at the same corner passes.
     - serious
     - None yet. inv_1 is left out at tt_050C_1v55 and listed with its error, and that corner stays out of signoff's configuration, which judges every cell at every corner. The effort table's points are left to the work that makes every scaled corner check itself.
     - ``scaling-dr77-1``, a listed miss on ``signoff/pending``.
   * - 78
     - The scaling's model memo was keyed by corner, slew, load and edge but not by the chain, so two chains evaluated with one memo read each other's figures. ``quince scale`` and the gates keep a memo for each cell, so no written table was affected. The map test found it.
     - minor
     - The key holds the chain's sizes.
     - ``scaling-map-1``, which reads two chains with one memo.

Cache keys and the later release
--------------------------------

Review runs on the build at 92530f8 found that a cached command spent its time on cache keys, and that the pending list could read empty with the later release unbuilt (findings 40 and 41). The times below are from clean clones with an empty HOME, pinned to two cores, on 2026-12-20. During the run at 92530f8 the machine's other cores ran a few short single-core Tcl tests and key timings of the change, each of some seconds, and during the run at 898af29 nothing else ran.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 79
     - With every deck cached, ``quince units`` on sky130A's CI grid (750 decks) took 125.3 s on one core and ran no ngspice (140 s in the review run), and the unit grid and fit part of ``make check`` 150 s, because every cache key read and parsed again the 120 model files (2.9 MB) that the deck includes: 127 ms for a first key and 114 ms for each later one on the same decks. Hashing each key text and each cache entry also started a ``sha256sum`` process, 3.9 ms a call. This is also finding 40.
     - serious
     - Each file's include list is memoised by path, size and modification time, as its hash was, from one stat call a file. Text is hashed by tcllib's sha256 with its compiled accelerator (the Debian package tcllib-critcl, which ``make setup`` installs), 0.09 ms for a key text of 9 kB, with the ``sha256sum`` process kept where the accelerator is missing. Keys are unchanged. A file that includes itself now fails with its path, where it was folded before, because ngspice ends with a segmentation fault on a two-file cycle.
     - ``engine-key-3`` (the two decks of ``tests/cases/engine/tree`` keep the keys computed at 92530f8), ``engine-include-1`` to ``engine-include-6`` (a grown file and a file of the same size with a new time are read again, a touched file keeps its key, a cycle and a missing file deeper in the tree fail with their paths, a file on two branches is no cycle), ``engine-sha-1``; 18 sky130A leakage and Vm decks keyed by both engines gave equal keys and an equal grid digest, and ``make grids-check`` passes on the committed digests. ``make bench`` at 898af29: 139 ms for the first key and 3.4 ms a deck for the next 59, and ``quince units`` on the CI grid with every deck cached in 7.1 s. ``.ci/run`` took 1,384 s at 92530f8 and 773 s at 898af29 (tests 894 and 536 s, unit grid and fit 150 and 7 s, scaled corners 111 and 70 s, own gates 77 and 42 s, signoff 117 and 87 s), both with SIGNOFF PASS on both configurations.
   * - 80
     - ``signoff/pending`` held the first release's rows only, so it would read empty, and a release could be cut, with the later release's sequential cells, sky130_fd_sc_hdll twins and driver sizing by equation (10) unbuilt. This is also finding 41.
     - minor
     - The list holds a ``quince:later:...`` row for each of the three, and the manual's pending-list section says that the list holds every row of the specification not built and that no release is cut while it holds one.
     - ``pending-later-1`` (``quince pending`` prints the three rows).

Scaled corners that check themselves
------------------------------------

Review runs on the build at 7f6c8b9 (2026-12-20) scaled chain cells to corners that CI never used and found scaled tables that direct runs refute there. Rows 83 to 86 are those cases. Rows 81, 82 and 87 to 92 take findings 27, 28 and 34 to 39 of the design review of the scaled corners' self-check and the unit grid's proof into the build. Until then the unit fit had been judged in CI only at the two scaled corners, and its hold-out refit was printed and judged nowhere. Rows 93 and 94 give the causes of the review's misses, found by measurement, and the two changes to the model that they led to. The figures come from ``tests/review.test``, ``quince scale``, ``quince gates`` and ``quince prove`` run in the working trees of commits fbcce7d to b0212cc (2026-12-20 and 21), and from study benches (stage-split supplies, chains rebuilt from extracted unit inverters, unit inverters loaded by capacitors and by gates) run on a branch from 7f6c8b9 and kept out of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 81
     - The unit grid's proof was to add a line in the axis whose refit error is larger, but no temperature line can be refitted on a grid of three or four temperatures (the ihp-sg13g2 and asap7 CI grids have -40, 25 and 125 C), so a miss in temperature would get a supply line that cannot remove it, and nothing capped the lines. This is finding 27.
     - serious
     - ``quince prove`` (``make grids``) plays the fit back against direct unit benches at the centre of every cell of the CI grid, on every figure that a written table reads. A cell that misses gets a line through its centre in the axis chosen by two more direct benches, at the midpoints of its lower-temperature supply edge and its lower-supply temperature edge, whichever misses more (a supply line on a tie). One line is added a round, at the cell that misses most, and at most four an axis, after which the proof fails and names the cell. The result is ``grids/sky130A/units.tcl``, from which ``make check`` reads the CI grid, and which fails when missing, garbled, proven from other starting lines or on other deck inputs. The hold-out refit stays in the units report, which says that it is a report and names the proof as the gate.
     - ``unitgrid-line-1`` and ``-2`` (a centre just past the bound adds a line, just inside none), ``unitgrid-axis-1`` (a miss in temperature on a three-temperature grid adds a temperature line), ``unitgrid-axis-2``, ``unitgrid-worst-1`` (unequal misses in two cells, in both orders), ``unitgrid-cap-1`` (a fifth line fails naming the cell), ``unitgrid-file-1`` to ``-11``, ``unitgrid-digest-1`` to ``-4``. sky130A's proof, run again at 5301f41 with the table of row 94: no line added, worst cell 1.6 to 1.8 V by -40 to 0 C at 0.922 of its bound (driven table, falling output, 15 ns row, effort 0: -13.34 ps fitted against -15.19 ps).
   * - 82
     - The proof judged every figure by 5 % or 2 ps, but supply charges cross zero (the driven fall charge at effort 256 is -0.148 fC fitted against -0.176 fC, 19 %), so the proof could never pass, and with charges left out the energy tables' inputs would go unproven. This is finding 28.
     - serious
     - Charges are judged by an absolute bound, the kit's chain-energy bound over the nominal VDD over the largest total size of the kit's chain cells in CI: 7 fJ / 1.80 V / (3 + 8) = 0.3535 fC on sky130A, computed from the kit table and discovery. Vm is judged through the ramp's travel to it at the kit's largest table slew, as a time.
     - ``unitgrid-charge-1`` and ``-2`` (a charge just inside and just past 0.35 fC), ``unitgrid-bound-1`` and ``-2``, ``unitgrid-compare-2``.
   * - 83
     - buf_8 at 1.95 V, 125 C, a grid point of the unit fit, so the error is the model's. Against direct runs, cell_rise at 5 ns into 0.5 fF was -2.2 ps against +9.3 ps, rise_transition at the grid's sixth slew and third load 35.1 against 37.5 ps, rise_power and fall_power 15.9 fJ (-11.8 %) and 12.7 fJ (-7.5 %) low at 1.77 ns into 0.5 fF and 27.0 fJ and 19.7 fJ low at 5 ns, and leakage 10 % high.
     - serious
     - The self-check falls back to a direct sweep there, whose tables pass. The energy rule of row 93 and the gate-loaded table of row 94 leave one model miss: cell_rise at 5 ns into 0.5 fF is +5.06 ps against +9.33 ps (2.14 of the bound), listed. rise_transition comes to 35.74 ps (0.90 of the bound), the energies to 6.5 and 6.6 fJ low at 5 ns (0.93 and 0.95). Leakage is measured at the corner since the previous repair and equals a leakage run there.
     - ``review-buf8-1`` to ``-5``, each model case with its ``-written`` case after the fallback; ``review-note-1``.
   * - 84
     - buf_16 at 1.90 V, 110 C. The review found misses at 3 of the kit grid's 100 points, worst cell_rise at 5 ns into 0.5 fF 9.7 ps low (-43.6 %), and internal energy 5 to 9 % low, worst -35.8 fJ, at 18 of 50 points past 7 fJ. On the proven grid of 143 points the model missed cell_rise at 11 points, rise_transition at 1, rise_power at 62 and fall_power at 60.
     - serious
     - The self-check falls back there. After rows 93 and 94 the model misses cell_rise at 3 points (worst 18.30 ps against 22.27 ps at 5 ns into 0.5 fF, 1.99 of the bound), rise_transition at 1 (82.57 against 87.15 ps there, 1.05) and the energies at 4 and 6 points (worst 10.1 fJ low, 1.45), all listed. The fallback's tables pass at every grid point.
     - ``review-buf16-1`` and ``-2`` with their ``-written`` cases.
   * - 85
     - buf_4 at 1.90 V, 110 C: rise_transition at 0.5 ns into 5.2 fF 2.3 ps low (-5.3 %). This point lies between the self-check's points, which all passed (worst 0.84 of the bound), so the written table carried the miss.
     - serious
     - The gate-loaded table of row 94 brings it to 41.61 ps against 43.17 ps (0.73 of the bound), in the model and the written table.
     - ``review-buf4-1`` and ``review-buf4-1-written``.
   * - 86
     - buf_8, buf_4 and buf_16 at 1.55 V, 50 C were refused (row 69).
     - serious
     - All three are scaled since the previous repair. buf_8 and buf_16 pass their checks (worst 0.61 and 0.62 of the bound). buf_4's model misses its check by 1.08 of the bound on fall_transition at 0.282 ns into 16.75 fF (51.71 against 54.67 ps), listed, and falls back to a direct sweep, whose tables pass.
     - ``review-inside-buf_8``, ``-buf_4`` and ``-buf_16`` with their ``-written`` cases.
   * - 87
     - At a CI corner a model miss on buf_8 would make ``quince scale`` sweep the arc, and the gates would then read a direct table, or skip a cell whose note lacks "scaled from", and pass, so the fallback would hide the miss from CI. This is finding 34.
     - serious
     - The note holds one line an arc naming how it was made, and a fallback's line gives the model's miss and its point. At a scaled corner the chain playback and the chain energy gate fail on any fallback line, naming the cell and arc.
     - ``selfcheck-gates-1`` and ``-2`` (a note with one fallback line fails each gate, naming the arc).
   * - 88
     - "No user gets a scaled table that a direct run refutes" was false: buf_8 at 1.95 V, 125 C has rise_transition 2.4 ps low at 0.427 ns and 10.8 fF, which is not one of the check's points. This is finding 35.
     - serious
     - The check is a sample that bounds nothing between its points. Each check point's error goes into the note (``# check ARC TABLE at slew S, load L: ...``), the Liberty comment says that the check bounds nothing between its points, and the chain playback in CI and the unit grid's proof stay the gates. The manual says so.
     - ``review-note-1`` (buf_8's note at 1.95 V, 125 C holds one made line and its 48 check lines). ``review-buf4-1-written`` is a listed miss of this kind: buf_4 at 1.90 V, 110 C passes its check at every point (worst 0.84 of the bound) and its written rise_transition at 0.5 ns into 5.2 fF misses between them.
   * - 89
     - The review's misses (buf_8 at 1.95 V, 125 C, buf_4 at 1.90 V, 110 C) became neither a test nor a listed miss. This is finding 36.
     - serious
     - Each case of rows 83 to 86 is a test judged on the model before the fallback, and another on the written Liberty after it, at the same points. A case that misses stays on ``signoff/pending`` with its figure. The cases run in their own part of ``make check``, and their figures go into the sky130A report.
     - ``tests/review.test``.
   * - 90
     - The check's cost was given as ten points an arc and edge, while buf_8 needs about 17 an edge, 34 runs an arc at the longest transients; the gates' decks differed from the check's, so CI would run them twice, and the budget had no line for it. This is finding 37.
     - minor
     - The check builds the gates' own decks (``quince::gates::playback_plan`` and ``energy_plan``), so the gates find the check's runs in the cache. On buf_8 the check runs 17 points, 34 runs, in four decks, against 286 runs for its sweep.
     - ``selfcheck-decks-1`` (the check runs exactly the gates' playback points, then their energy points). ``quince gates`` after ``quince scale`` of buf_8 at 1.65 V, 100 C in the working tree at fbcce7d: 6 decks cached, no ngspice run. ``make bench`` prices the self-check at a scaled corner.
   * - 91
     - A fallback sweep runs again the grid points that the check ran, because the cache keys whole decks. On buf_8 these are 10 of its 143 grid points, 20 of its 286 runs (the finding gave 12). This is finding 38.
     - minor
     - Accepted and stated in the manual.
     - None needed.
   * - 92
     - ``quince merge`` dropped each cell file's Liberty comment, and a count of scaled and swept cells mixes non-chain, skewed and fallback arcs, so it cannot show a model miss. This is finding 39.
     - minor
     - One note line an arc names how it was made (scaled, fallback, non-chain, skewed or anchor), and ``quince merge`` copies every fallback line into the merged library's comment.
     - ``liberty-merge-15`` (a merge keeps the fallback line of one cell and no other made line), ``liberty-note-7`` to ``-9``, ``selfcheck-made-1`` and ``-2``.
   * - 93
     - The energy at 110 and 125 C. The first suspect, the window's leakage, is not the cause: at 1.95 V, 125 C on buf_8 at 5 ns into 0.5 fF the chain's window subtracts 0.0068 fJ of leakage and the unit benches 0.0082 fJ, against a miss of 27 fJ. Neither is the fit: unit benches run at 1.90 V, 110 C give buf_16 a miss of -37.3 fJ where the fit gives -36.2 fJ. The cause is the extracted cell's layout. A buf_8 rebuilt from 3 + 8 extracted inv_1 instances scales within 6.4 fJ, and so does a buf_16 from 6 + 16 within 7.7 fJ, where the extracted cells miss by 27.7 and 36.2 fJ. At 5 ns into 0.5 fF the extracted buf_8 draws 5.4 fJ (7 %) less than the rebuilt one at the anchor, almost all in its second stage, and 0.7 fJ less at the corner, and the ratio of internal energies multiplied that offset by the model's growth of 3.9. Removing every extracted capacitor leaves about half of the offset, which the shared drains of the devices carry.
     - serious
     - Internal energy is scaled by the model's change, X_a + (M_c - L_c) - (M_a - L_a), in place of its ratio. This changes the architecture's rule. At the CI corners buf_8's worst energy point moved from -1.55 to -1.35 fJ (1.65 V, 100 C), from +3.47 to +2.20 fJ (1.75 V, -10 C) and from +2.68 to -2.31 fJ (1.55 V, 50 C), and with the table of row 94 to -1.13, +1.52 and -2.77 fJ. inv_1's energy gates pass under both rules. buf_16's offset falls from 9.8 fJ at the anchor to 0.75 fJ at 1.90 V, 110 C rather than staying fixed, so its energy still misses there (row 84). The ratio of internal energies is printed beside each point of the chain energy gate as an earlier rule.
     - ``scaling-additive-1``, ``energy-rules-1``, ``report-energy-1``; the chain energy gate at the three CI corners; ``review-buf8-3``, ``-4`` and ``review-buf16-2``.
   * - 94
     - The delay at the largest slew into the lightest load. The ramp's travel to Vm is exact (the first stage's own switching threshold equals the unit's to 0.01 mV at both corners). The first suspect is the cause of most of it: a unit inverter loaded by a capacitor of h Qg / VDD has a corner-to-anchor response ratio at 5 ns 2.7 to 3.6 % lower than one loaded by real unit-inverter gates at 1.95 V, 125 C, and 1.9 to 2.8 % lower at 1.90 V, 110 C, because a gate's charge is not linear in its voltage. With a table measured on real gates the chain's first-stage ratio came out as the direct one (buf_16: 0.6999 both ways). The rest, -4.3 ps on buf_8 and -4.0 ps on buf_16, lies in the second stage, about 2.6 % of it from the driven table's arriving edge (a driver at effort 1 against the chain's first stage at 2.67) and the remainder from the layout. That remainder is not removed.
     - serious
     - A ramp-driven table loaded by 0, 1, 4 and 16 real unit inverters at the effort tables' five slews, measured by ``quince units`` at every grid point, fitted and proven like the other tables, is read by the first stage of every chain of two or more stages. Its new decks cost 600 runs and 136 s of ngspice on the CI grid, beside 6,090 runs and 422 s, and no existing deck, cache key or grid digest changed. This adds a table to the architecture. At the CI corners buf_8's worst playback point moved from 0.84 to 0.46 of the bound (cell_rise at 5 ns into 0.5 fF at 1.75 V, -10 C), and inv_1 is unchanged. The unit grid's proof, run again with the table, added no line (worst cell 0.922 of its bound, the new table's worst 0.839).
     - ``taper.test`` and ``units.test`` on the table's reading, interpolation off the grid in both axes and its last interval, extrapolation past effort 16, a fit file without it refused, and its exact playback at a grid point; ``unitgrid.test`` on its judging and digest; ``review-buf8-1`` and ``-2``, ``review-buf16-1``, ``review-buf4-1``.

Inversion past the fit, units at any point and clear refusals
--------------------------------------------------------------

A review trial on a fresh clone ran the README's commands, the specification's four commands and bad inputs, and read the landed code. Rows 97 to 103 are its cases. Rows 95 and 96 take findings 29 and 30 of the review of the changes after the first scaled build into the build. The figures come from ``quince inversion``, ``quince units``, ``quince scale`` and the tests run in the working trees of commits 6d1465e to 941574d (2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 95
     - The inversion answer was checked by slope signs just above and below it, where the slope (about 0.1 ps) is smaller than the fit's own difference from a bench (0.06 ps), and the check's benches loaded the unit with a real gate where the fit reads a capacitor. This is finding 29.
     - serious
     - The check takes direct slopes a twentieth of the nominal supply either side of the answer, each at least 0.5 ps in size, of opposite signs. A direct bench is the fit's own deck and load, the ramp-driven effort deck at h = 1 with Qg from the unloaded decks at the table's slews. At 1.80 V, 25 C it gives 40.124 and 20.215 ps for rise and fall against the fit's 40.125 and 20.215 ps. On sky130A the kit's figure misses this check, because the direct slope 0.09 V above its answer of 1.9006 V is +0.374 ps.
     - ``inversion-cross-1`` to ``-5`` (opposite signs in both orders, one sign, a slope just under 0.5 ps refused on either side, exactly 0.5 ps passing, a missing figure), ``inversion-answer-5`` (an unmet check printed with its reason), ``inversion-direct-1``; ``inversion-kit-1``, a listed miss on ``signoff/pending``.
   * - 96
     - The search down to half the nominal supply at -40 C meets a unit rise delay far past the grid decks' windows, which end about 1 ns after the ramp, and stretching every window would change every proven digest. This is finding 30. Measured since, the rise delay at 0.90 V, -40 C is 10.30 ns, 119 times its 86.76 ps at 1.40 V, where the finding had estimated 5.7 ns.
     - serious
     - Only the inversion's direct benches size their windows from an expected delay, the larger edge delay of the nearest point already run at that temperature, the fit counting as run over its span and a tie going to the slower point. Each window is held open for 30 expected delays and its largest step is a hundredth of one. The grid's decks are built as before, and no digest changed (``make grids-check``).
     - ``inversion-low-1`` (the walk from 1.40 to 0.90 V at -40 C on sky130A, whose rise delay there lies past the window that the grid's rule would give), ``inversion-expected-1`` to ``-4`` (nearest point in both orders, a tie in both orders, no point, a garbled or zero delay, each point sized from the one before).
   * - 97
     - ``quince inversion -kit sky130A`` stopped at the fit's edge with "no sign change between 1.4 and 1.95 V" for both edges, gave no figure for the mean of the two, and dropped the fit's extrapolation flags.
     - serious
     - The search of the architecture: the fit answers inside its span, bisecting to 5 mV, and direct benches walk from each end in steps of a twentieth of the nominal supply, down to half of it and up to the kit's rated supply (a new kit key, the highest supply of its shipped corners) plus 10 %, and bisect a change to 5 mV. Every supply read is listed with its source, one outside the fit's span says so, and the fit's flags are printed and put on stderr. On sky130A the fall edge changes sign at 0.9964 V, below the fit's span, and its check is met. The rise slope stays negative from 0.90 to 2.145 V. The search took 442 ngspice runs and 71 s of ngspice on two workers.
     - ``inversion-search-1`` to ``-8``, ``inversion-walk-1`` to ``-6`` (the walk's supplies, a range end one step away and just past it, a garbled step, the first change bisected, no change), ``inversion-answer-1`` (rise and fall changing at different supplies, below and above the span), ``-2`` (the mean inside the span), ``-3`` (an edge that never changes sign), ``-4``, ``-6``, ``-7``, ``inversion-kit-2`` and ``-3``; the inversion part of ``make check``.
   * - 98
     - ``quince units -kit sky130A -vdd 1.8 -temp 150`` was refused because a unit grid needs three supplies and three temperatures, and a grid through 150 C or -55 C was written with no flag.
     - serious
     - ``quince units`` measures any set of points and prints Qi, Qe1, tfri and tfre1 for each. Only the fit needs three by three, and below that the command says that no fit was written. A temperature outside -40 to 125 C is flagged on stderr, in the table and in the fit. The single point at 150 C took 6.3 s and 81 ngspice runs from an empty cache.
     - ``unitpoints-print-1`` to ``-4``, ``unitpoints-few-1`` to ``-3``, ``unitpoints-fits-1`` and ``-2``, ``unitpoints-option-1`` to ``-5``, ``unitpoints-point-1`` to ``-4`` (one point against its table row, with a hand check of units and edges), ``unitpoints-hot-1`` and ``-2``, ``units-table-5`` and ``-6``, ``fit-file-7`` and ``-8``, ``fit-flags-6`` and ``-7``, ``fit-grid-1``.
   * - 99
     - ihp-sg13g2 and asap7 were refused by internal lines ("has no window_ohm", "ships tt_0p70V_25C in 4 Liberty files"), ``quince scale`` left an empty corner folder on asap7 and on sky130_fd_sc_hd__o211ai_1, and a failed run quoted the log's last line ("ngspice-45 done").
     - serious
     - Every command that simulates refuses a kit without the simulation keys first, naming its pending row. An output folder is made only by its first file. A failed run quotes the failing point's error line or the deck's verdict with its meaning, and ngspice runs under ``stdbuf -oL`` so that the error lines stay beside their point. o211ai_1 still fails, now in one line and with no folder, because its A1-Y rise leaves two inner nodes of its three-high stack at 1.12 and 1.15 V at the 40 ns stack hold, and the supply current is 2.335 nA against a final 0.0168 nA. The cell is not in the library, and the stack hold is not changed here.
     - ``kits-refuse-1`` to ``-17``, ``scale-folder-1`` and ``-2``, ``writable-3``, ``engine-fail-3`` to ``-7`` (with a fixture deck whose second measurement fails), ``measure-evidence-1`` to ``-6``.
   * - 100
     - ``quince refine`` wrote a quantity with no recorded worst midpoint as an excess of 0.0 at the first grid point, because the judge began each quantity at that value.
     - serious
     - The judge keeps the first midpoint that it judged for a quantity that interpolates exactly. A quantity with no worst midpoint fails, naming the cell, arc and quantity, and a grid file with a missing or garbled worst entry is refused when it is read.
     - ``grids-refine-1`` to ``-5`` (0.99 of the bound written), ``grids-read-6`` to ``-9``, ``grids-miss-5`` to ``-7``, ``refine-10`` and ``-11``; ``make grids-check`` on every committed grid.
   * - 101
     - ``scaling-dr1-2`` expected buf_8's rise delay at 5 ns into 0.5 fF to change sign (it is +46.8 ps at the anchor), so its second check, the scaled against the direct figure, could never fail CI.
     - minor
     - The sign change stays a listed miss, and the scaled against the direct figure at that point is a test of its own that gates.
     - ``scaling-dr1-2`` (listed), ``scaling-dr1-3``.
   * - 102
     - The report said "with two ngspice workers" whatever ``JOBS`` was.
     - minor
     - ``make check`` writes its worker count on the run line of ``build/parts.tsv``, and the report names it. A run line without a count, or with one that is not a whole number above zero, fails the report.
     - ``report-workers-1`` to ``-8``.
   * - 103
     - The README wrote ``quince ...`` where the command is ``bin/quince``, and did not say how to characterise a cell of one's own.
     - minor
     - The README gives the command as it is run and the four steps for a new cell (extract, refine, scale, merge), with their times on two workers for sky130_fd_sc_hd__nor2_1.
     - The four steps run on nor2_1 at 941574d: 4 s, 174 s, 41 s and under a second.
