CI budget
=========

CI must finish within 60 minutes on a machine with two cores. The budget of each sign-off check is its count of runs times one measured run, divided by the cores, with a reserve of a third. Pooled runs slow down about four times from eight cores to two, so every entry is timed on both and the two-core figure is the one that counts.

Each entry names the command that made its figures.

Entry 1: layout sign-off of the RSP-14T cell
---------------------------------------------

This release signs off DRC, LVS and extraction of the cell at its committed sizing, at three other sizings and on the MOS primitive sheet, and plants three faults. No bench runs yet, so no ngspice run is part of sign-off. The pytest suite runs ngspice itself, for the operating points of the schematic and the two-node strike deck.

.. list-table::
   :header-rows: 1

   * - Check
     - Runs
   * - drc
     - 5 (the kit's KLayout deck, one for each cell)
   * - lvs
     - 5 (Magic extraction and netgen, one for each cell)
   * - pex
     - 5 (from the same extraction)
   * - faults
     - 3 (each a rebuild of the layout and a rerun of LVS or of the placement check)
   * - spec
     - 0 (every row is open on ``signoff/pending``)

.. list-table::
   :header-rows: 1

   * - Run
     - Eight cores
     - Two cores (``taskset -c 0,1``)
   * - ``signoff run signoff/rsp14t.toml``, whole
     - 13.6 s and 12.1 s
     - 18.0 s and 18.9 s
   * - ``signoff run signoff/strongarm.toml``, whole
     - under 1 s
     - under 1 s
   * - ``.ci/run`` on a clean clone with an empty HOME, with the virtual environment installed
     - 46.0 s
     - 54.0 s

In the last sign-off run, DRC took 11.8 s of the checks' time for the five cells, LVS and extraction 2.9 s each, and the faults 6.4 s (the checks overlap).

The whole CI run on two cores uses about 1.5% of its 60 minutes. The next entries add the benches: the plan counts about 850 ngspice runs (360 Monte Carlo strikes, 360 offset searches, 120 comparator decisions under mismatch and about 80 corner runs), and their budget is that count times one measured extracted run, which the first bench will time.

Entry 2: repairs after the first review of the drawn cell
----------------------------------------------------------

The four RSP-14T cells are now extracted with resistance and capacitance (``parasitics = "rc"``), a fourth fault (``labels_n1_n4_swapped``) reruns the placement check, and ``make`` and ``make test`` make the virtual environment themselves. Still no bench runs under sign-off, so the counts of entry 1 hold but for the faults, which are now 4.

.. list-table::
   :header-rows: 1

   * - Run
     - Eight cores
     - Two cores (``taskset -c 0,1``)
   * - ``signoff run signoff/rsp14t.toml``, whole
     - 9.6 s and 10.1 s
     - 14.9 s
   * - ``.ci/run`` on a clean clone with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - 38.2 s
     - 43.3 s

The CI times include making the virtual environment and installing the package, which entry 1 did not count. In the two-core sign-off run, DRC took 9 s of the checks' time, LVS and extraction 2 s each, and the faults 5 s. Extraction with resistance gives 58 resistors on the committed cell (62 on the wide sizing) and 14.2 fF of wiring, and it still takes about a second a cell.

One ngspice thread
------------------

Both configurations give ``set num_threads=1`` in ``[spice] init``. During a ``signoff run --only spec`` of an operating-point bench on a copy of the project (a scratch bench, not committed), ``ps -L -C ngspice`` showed one thread in every ngspice process. With the line taken out of the copy's configuration, the processes also ran one thread, so ``signoff`` seems to keep ngspice to one thread by itself. The line stays, because the benches' own ``.spiceinit`` copies need it when a deck is run alone, and ``tests/test_signoff_config.py`` holds both configurations to it.

Entry 3: device table, sizing equations and predictions
--------------------------------------------------------

``make test`` now runs ``make predict`` between the placement check and sign-off, and pytest holds the equations and the device model to short ngspice runs of their own. Sign-off itself runs no bench yet, so its counts are those of entry 2.

.. list-table::
   :header-rows: 1

   * - Run
     - Eight cores
     - Two cores (``taskset -c 0,1``)
   * - ``make devices`` (two jobs, 30 sweeps and 6 mismatch decks)
     - 49 s
     - not timed
   * - ``make predict`` (two jobs, 15 corner points of the cell, 15 of the comparator, and the ratio searches in the main process)
     - not timed with the current device model
     - 2 min 39 s
   * - pytest, inside the clean-clone CI run below (403 passed, 4 expected failures)
     - not timed
     - 195 s
   * - ``.ci/run`` on a clean clone with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - not timed
     - 6 min 28 s

The whole CI run on two cores now uses about a tenth of its 60 minutes. The slowest tests are the 40-sample offset Monte Carlo of the comparator (about 25 s), the critical-charge bisections in ngspice at two wirings (about 7 runs each) and the least-ratio searches of the equations.

Entry 4: cell benches on the extracted cell
-------------------------------------------

Sign-off now runs the four cell benches on the extracted cell at every point of their rows, and the fault ``n4_wide`` reruns the read SNM row on a widened copy. Each bench runs at five corners and three temperatures. The write-time bench runs at all fifteen points, because the project's row ``write_time_twice`` judges the agreement of its two methods everywhere, although the locked row reads only ss.

The time of one run is that of ``python -m sizer.benches run NAME`` on the extracted cell, pinned to one core with ``taskset``, at its slowest point, and includes starting Python and the post script.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs
     - One run
     - Run time
   * - ``snm`` (post script)
     - 15
     - 1.2 s (tt, 27 °C and ss, -40 °C)
     - 18 s
   * - ``write_trip``
     - 15
     - 0.8 s (ss, -40 °C)
     - 12 s
   * - ``write_time`` (post script)
     - 15
     - 7.0 s (ss, -40 °C; 5.5 s at ff, 125 °C)
     - 105 s
   * - ``leakage``
     - 15
     - 0.25 s
     - 4 s
   * - fault ``n4_wide``, read SNM rerun
     - 15, with a rebuild and an extraction
     - 1.2 s
     - 18 s and about 5 s

That is 75 ngspice runs and about 160 CPU-seconds, or 80 s on two cores, and 107 s with a reserve of a third.

.. list-table::
   :header-rows: 1

   * - Run
     - Eight cores
     - Two cores (``taskset -c 0,1``)
   * - ``signoff run signoff/rsp14t.toml``, whole
     - 32.9 s (spec 22 s, faults 10 s before ``n4_wide`` was added)
     - 1 min 33 s (spec 65 s, faults 27 s)
   * - pytest, inside the clean-clone CI run below (543 passed, 5 expected failures)
     - not timed
     - 244 s
   * - ``.ci/run`` on a clean clone with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - not timed
     - 8 min 50 s

The whole CI run on two cores uses about 15% of its 60 minutes. The benches add about 75 s of sign-off on two cores, within the budget above.

Entry 5: repairs after the review of the equations and the cell benches
------------------------------------------------------------------------

The repairs add ngspice runs in two places. Sign-off plants a sixth fault, ``write_time_wl_at_90``, which reruns the project's row ``write_time_twice`` and so the write-time bench at all fifteen points. The pytest suite adds the time-step check of the write time at ss and -40 °C, single-device gate-current runs, and one more section of the device table run twice. ``make devices`` adds one operating point of 16 devices for each kind, corner and temperature (60 short runs), which CI does not run.

.. list-table::
   :header-rows: 1

   * - Added runs
     - ngspice runs
     - One run
     - Run time on one core
   * - fault ``write_time_wl_at_90``, write-time bench
     - 15
     - 7.0 s at ss and -40 °C, about 4 s on average (entry 4)
     - about 60 s
   * - write time with a largest step of 0.1 ps, and with 1 ps and 20 ps beside it
     - 3
     - 49.6 s, 5.1 s and 0.4 s
     - 55 s
   * - gate current of single devices and of the cell at sf and -40 °C and tt and 27 °C
     - 21
     - under 0.5 s
     - under 10 s
   * - nMOS at tt and 27 °C, one section of the device table run twice
     - 2 sections
     - about 2 s
     - 4 s

That is about 130 CPU-seconds more, or about 90 s on two cores with a reserve of a third.

.. list-table::
   :header-rows: 1

   * - Run
     - Two cores (``taskset -c 0,1``)
   * - pytest, inside the clean-clone CI run below (681 passed, 6 expected failures)
     - 333 s
   * - ``signoff run signoff/rsp14t.toml``, spec and faults as printed by that run
     - spec 75 s, faults 113 s
   * - ``.ci/run`` on a clean clone with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - 11 min 54 s

The whole CI run on two cores uses about a fifth of its 60 minutes.

Entry 6: strike benches, critical charge and Monte Carlo
---------------------------------------------------------

Sign-off now runs the ``strike`` bench and its post script at nine points, the ``strike_mc`` bench with 40 mismatch samples at the same nine points, and the ``qcrit`` command bench, which bisects the two candidates and strikes the other six node-states once (26 ngspice runs a point). The planted fault ``strike_i0_from_tau_a`` reruns the ``strike_charge`` row at nine points. ``make predict`` bisects a second candidate in the equations at nine points. ``make qcrit`` and ``make mc`` are studies outside CI.

The time of one run was taken on the extracted cell pinned to one core with ``taskset``, on 23 December 2026. For ``strike`` it is ``python -m sizer.benches run strike`` with its post script. For ``strike_mc`` and ``qcrit`` it is ``signoff sim`` with ``-j 1`` divided by its runs, so it includes sign-off's own work for each sample.

.. list-table::
   :header-rows: 1

   * - Added runs
     - ngspice runs
     - One run
     - Run time on one core
   * - ``strike`` (post script)
     - 9
     - 2.1 s (ss, 125 °C; 1.6 s at tt, 27 °C)
     - 19 s
   * - ``strike_mc``, 40 samples at 9 points
     - 360
     - 1.1 s (10 samples at ss, 125 °C in 11.4 s)
     - 396 s
   * - ``qcrit`` command bench
     - 234 (9 points of 26)
     - 17.6 s a point (ss, 125 °C)
     - 158 s
   * - fault ``strike_i0_from_tau_a``, strike bench
     - 9
     - 2.1 s
     - 19 s
   * - equations' critical charge of Q with a stored 0 in ``make predict``
     - none
     - about 11 s a point
     - about 100 s
   * - pytest: strike, strike_mc and qcrit cases
     - about 30
     - 0.5 to 2 s
     - about 30 s

That is about 720 CPU-seconds more, or 6 minutes on two cores, and 8 minutes with a reserve of a third.

The studies, timed with six jobs on eight cores (``make qcrit JOBS=6`` and ``make mc JOBS=6``):

.. list-table::
   :header-rows: 1

   * - Study
     - ngspice runs
     - Wall time
   * - ``make qcrit``
     - 261
     - 42 s
   * - ``make mc``
     - 1000 ``strike_mc`` samples and 2000 bisection runs
     - 8 min 10 s

.. list-table::
   :header-rows: 1

   * - Run
     - Two cores (``taskset -c 0,1``)
   * - pytest, inside the clean-clone CI run below (886 passed, 6 expected failures)
     - 383 s
   * - ``signoff run signoff/rsp14t.toml``, spec and faults as printed by that run
     - spec 361 s, faults 99 s
   * - ``.ci/run`` on a clean clone of commit 7fd2967 with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - 18 min 15 s

The sign-off spec check grew from 75 s to 361 s, about 290 s against the 6 minutes counted above, and the whole CI run on two cores now uses about a third of its 60 minutes.

Entry 7: wiring check
---------------------

``make test`` now runs ``make wiring`` after the placement check. It makes two ngspice runs of the ``write_time`` bench at ss and -40 °C, one on the extracted cell and one on the copy without the storage nodes' wiring, two at a time. ``make wiring`` took 9.6 s of wall time with two jobs on commit bc20ebb, so the check adds under a minute to CI on two cores.

Entry 8: second floorplan and the 2 x 2 tile
---------------------------------------------

The second floorplan adds one cell to DRC, LVS and extraction, the 2 x 2 tile ``rsp14t_tile`` (56 devices, four copies of the cell), and rebases the four layout faults, which rebuild the layout and rerun LVS or the placement check. No bench and no row is added, so the ngspice counts of entries 4 to 7 hold. The write-time bench now writes the cell in 1668 ps at ss and -40 °C instead of 2996 ps, so its slowest run is a little shorter.

In the ``make test`` run of 23 December 2026 on eight cores, pytest took 312 s (960 passed, 6 expected failures), and sign-off took 5 s of DRC, under 1 s of LVS and 1 s of extraction for its six cells, 88 s of spec and 88 s of faults.

.. list-table::
   :header-rows: 1

   * - Run
     - Two cores (``taskset -c 0,1``)
   * - pytest, inside the clean-clone CI run below (960 passed, 6 expected failures)
     - 342 s
   * - ``signoff run signoff/rsp14t.toml``, spec and faults as printed by that run
     - spec 382 s, faults 99 s
   * - ``.ci/run`` on a clean clone of commit 621fa37 with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - 17 min 58 s

The whole CI run on two cores uses under a third of its 60 minutes.

Entry 9: comparator schematic and benches
-----------------------------------------

Sign-off of the comparator now runs its two benches on the schematic. The ``decision`` bench runs at the 15 points of ``decides`` and ``decision_time`` (one run serves both rows) and with 40 mismatch samples at tt, ss and ff at three temperatures for ``decides_mismatch``. The ``offset`` bench runs 40 samples at the same nine points for ``offset_sigma``. The planted fault ``offset_law_no_area`` reruns ``tests/test_offset_law.py``, 80 operating points of the static pair and a few short decks. pytest adds the bench cases of ``tests/test_comparator_benches.py`` (about 25 s) and the static pair of ``tests/test_offset_law.py`` (about 9 s).

.. list-table::
   :header-rows: 1

   * - Added runs
     - ngspice runs
     - Transients a run
   * - ``decision``, 15 points and 360 samples
     - 375
     - 2 of 1.1 ns
   * - ``offset``, 360 samples
     - 360
     - 9 of 0.6 ns in every sample of the committed sizing (19 at most)
   * - fault ``offset_law_no_area``
     - about 85
     - operating points

``signoff run signoff/strongarm.toml`` pinned to two cores (``taskset -c 0,1``) on 23 December 2026 took 440 s in all, of which the spec check took 420 s and the fault 18 s, so a run of either bench costs about 1.1 CPU-seconds. On eight cores the same run took 96 s of spec. ``make mc-offset JOBS=4`` (500 offset samples) took 3 min 47 s on eight cores on the sizing before the committed one.

.. list-table::
   :header-rows: 1

   * - Run
     - Two cores (``taskset -c 0,1``)
   * - pytest, inside the clean-clone CI run below (1081 passed, 12 expected failures)
     - 369 s
   * - ``signoff run signoff/rsp14t.toml``, spec and faults as printed by that run
     - spec 455 s, faults 136 s
   * - ``signoff run signoff/strongarm.toml``, spec and faults as printed by that run
     - spec 518 s, faults 23 s
   * - ``.ci/run`` on a clean clone of commit edefc54 with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it
     - 29 min 20 s

The whole CI run on two cores uses about half of its 60 minutes.

Entry 10: sizing study on extracted trials
------------------------------------------

``make size`` evaluates each trial in a worker of its own. A trial that passes the screen draws and extracts its cell (about 2 s) and runs 3 ``write_time`` runs, 2 ``snm`` runs, 1 ``write_trip`` run, 9 ``strike`` runs and the ``qcrit`` bisection at ss and 125 °C, 10 runs for each candidate that flips at the bound, 1 for each that does not, and 6 strikes of the other node-states. The summary of the study in *Sizing study results* gives the mean cost of its trials: 43.5 s and 29 ngspice runs a trial that reached the benches, and well under a second for one that the screen turned away.

.. list-table::
   :header-rows: 1

   * - Run
     - Trials
     - Cores
     - Wall time
   * - ``make size JOBS=7`` (``taskset -c 1-7``), study of 23 December 2026, 200 trials
     - 200 (182 through the benches, 18 turned away by the screen)
     - 7
     - 26 min 20 s
   * - acceptance of trial 165 by ``signoff run signoff/rsp14t.toml --only spec`` in a scratch project
     - 1
     - 7
     - 94 s of spec
   * - a first study without the strike bench in stage 3, stopped during acceptance
     - 200
     - 7
     - about 16 min of trials
   * - ``make screen`` (36 grid points, two equation searches each)
     - none
     - 4
     - 11 min 11 s

The study runs outside ``make test``. pytest adds a three-trial study through ngspice (a trial whose layout fails the match, the third-state sizing and the committed sizing, about 95 s on two cores), the stand-in studies of ``tests/test_optimise.py`` (a few seconds), the screen's tests with three families held to the benches (about 22 s on one core), and the 5 nm grid draws of ``tests/test_layout_grid.py`` (about 6 s on one core). The fifth sizing of the generator, ``rsp14t_odd``, adds one cell to DRC, LVS and extraction.

Entry 11: views
---------------

The views add about 10 s to pytest on one core (pytest runs of the three files on 24 December 2026): ``tests/test_views_symbols.py`` (28 cases, 2 s, with two ngspice runs of the xschem testbench), ``tests/test_views_lef.py`` (19 cases, 2 s, with two Magic runs) and ``tests/test_views_verilog.py`` (14 cases, 3 s, with the Icarus runs, the Verilator lint and one ngspice vector run on the extracted cell). ``make signoff`` rebuilds the two LEF abstracts first, in under a second each, and sign-off's ``lef`` and ``rebuilt`` checks take under a second.

Entry 12: the tile's read bench and LEF join check
--------------------------------------------------

Sign-off adds the ``tile_read`` bench at the 15 points of the row ``tile_reads``, one 42 ns transient of the extracted tile with two comparators each, and two planted faults. ``signoff sim signoff/rsp14t.toml tile_read`` on 24 December 2026 took 90 s of wall time and 321 CPU-seconds on four cores, about 21 s a run. The fault ``tile_vss_unstrapped_reads`` rebuilds and extracts the tile and runs the 15 points again (365 s of spec in the ``--only faults`` run of 24 December 2026, on six cores shared with a pytest run). The fault ``tile_vss_unstrapped_lef`` and ``make lef-joins`` take about a second each. pytest adds ``tests/test_tile_read.py`` (21 cases, under a second), ``tests/test_lef_joins.py`` (47 cases, about 3 s, with one ``make`` of the two GDS files) and the strap cases of ``tests/test_tile.py``.

.. list-table::
   :header-rows: 1

   * - Run
     - Two cores (``taskset -c 0,1``)
   * - pytest, inside the clean-clone CI run below (1485 passed, 15 expected failures, 1 unexpected pass of a listed miss that is not held strict)
     - 1138 s
   * - ``signoff run signoff/rsp14t.toml``, spec and faults as printed by that run
     - spec 755 s, faults 353 s
   * - ``signoff run signoff/strongarm.toml``, spec and faults as printed by that run
     - spec 656 s, faults 31 s
   * - ``.ci/run`` on a clean clone of commit 31bfa1b with an empty HOME and no ``.venv``, with a read-only copy of the shared folder beside it, 24 December 2026
     - 56 min 22 s
   * - the same on commit 21b7c77, which changes only this document (pytest 1235 s, rsp14t spec 756 s and faults 460 s, strongarm spec 786 s and faults 32 s)
     - 63 min 27 s

Both runs of this entry were made on a slower machine than the runs of the earlier entries. In the first, the whole of pytest took 1138 s against 369 s in entry 9, and the comparator's sign-off, which this change does not touch, took 656 s of spec against 518 s. The tile's bench and its fault add about 10 CPU-minutes, about 5 minutes of the run on two cores. On this machine the two runs of the same tests took 56 and 63 minutes, so the second ran past the 60 minutes that CI allows, and the run has no margin here. A ``tran 100p`` step in the tile's bench would cut its runs by about a third (hand runs at tt and 27 °C, 15 s against 23 s, least split 1119.3 against 1126.6 mV with the straps and 2.35 against 2.18 mV without), which is about 1.5 minutes of the run. It has not been made.

