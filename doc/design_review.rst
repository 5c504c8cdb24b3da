Design review findings
======================

The plan of the RSP-14T cell and its comparator was reviewed before any design work, and a second set of cases was read from the plan and the specification later. Each finding below names the failing case, its severity, the fix, and the test or run that covers it. Where the part that carries the test is not built yet, the table names that part, and the finding stays open on ``signoff/pending`` under that part's row. The figures in the first table come from the review's own ngspice runs on the plan's feasibility sizing at the schematic level, and they have not been run again in this project yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bench without a stored state reads the metastable point (all nodes near 0.52 V at tt), which passes the write margin silently at 1200 mV and shortens the write time at ss and -40 °C from 1122 ps to 313 ps.
     - serious
     - Every bench sets Q, QB, S0 and S1 (``.ic`` without ``uic`` in a transient, ``.nodeset`` in a DC sweep or operating point) and prints no figure unless Q - QB is at least 0.9 VDD before the stimulus.
     - ``tests/test_netlist_sim.py`` holds the schematic to both stored states from a ``.nodeset``. ``tests/test_benches.py::test_each_bench_fails_with_its_state_removed`` removes the ``.ic`` and ``.nodeset`` lines from each of the six benches and runs it on the extracted cell at tt and 27 °C, where none prints its figure. At ss and 125 °C the write-time bench without its ``.ic`` lands on the intended states and prints a right figure, which the state check cannot tell from a set state. That case stays as an expected failure.
   * - R2
     - Q, S0 and S1 never flip the cell, so they have no critical charge, and an unbounded bisection would loop or return its bound as a number.
     - serious
     - Critical charge only for the weakest node, chosen from simulation. Q, S0 and S1 are compared through peak excursions. The bisection stops at 240 fC and reports "no flip up to 240 fC".
     - The equations take QB as the weakest node and report "no flip up to 240 fC" past the bound (``test_critical_charge_reports_no_flip_below_the_bound``). Q, S0 and S1 flip neither the equations' cell nor the extracted cell in ngspice at 240 fC (``test_q_s0_and_s1_do_not_flip_up_to_the_bound``), and they are compared through peak excursions (``test_peak_excursions_at_24_fc_against_the_extracted_cell``). The ``strike`` bench prints the peak excursions beside ``flip_q``, ``flip_s0`` and ``flip_s1``, ``make predictions`` sets them beside the equations' figures, and the critical charge study (``make qcrit``) stops at 240 fC with "no flip up to 240 fC". ``tests/test_qcrit.py`` holds the bisection to thresholds of 239.9 fC (a number in ten runs) and 240.1 fC (censored after one run).
   * - R3
     - Near 1 um2 the offset law with and without its area term gives nearly the same sigma, so a dropped area term would pass a test at the design's own pair.
     - serious
     - The law is tested against pair-only Monte Carlo at 0.15/0.13 um and at 4/4 um, 40 samples each, within 30%.
     - ``tests/test_offset_law.py`` holds the offset law to 40-sample Monte Carlo of a static nMOS pair at the comparator's current density, at 0.15/0.13 um and 4/4 um, within 30% (42.1 against 38.3 mV and 1.46 against 1.35 mV), and the planted fault ``offset_law_no_area`` fails it at both sizes (11.2 and 0.36 mV). ``tests/test_strongarm.py`` holds the pair's area term to hand calculations at 0.15/0.13 um and 4/4 um.
   * - R4
     - A write-time estimate of capacitance times swing over mean current gives about 0.3 ns at ss and -40 °C against 1.12 ns, because N4 raises QB as a source follower into subthreshold.
     - serious
     - Each phase integrates C dV / I(V) from the device sweeps, subthreshold included, with S0's undershoot.
     - ``tests/test_equations.py::test_write_time_at_ss_cold_against_the_extracted_cell``: 3076 ps and 3577 ps predicted against 2500 ps and 2982 ps on the extracted cell, in the two directions.
   * - R5
     - The write-time row misses at every ss temperature, and an unmet row had no way to stand at a release.
     - medium
     - Three attempts with their best figures are recorded. If they and the analysis show the row out of reach, the specification's owner adds ``out_of_reach`` to the locked row.
     - The write-time study in ``doc/`` (not built yet).
   * - R6
     - A leakage prediction from off currents alone is 16 times low at ss and -40 °C and 1.85 times high at ff and 125 °C.
     - medium
     - The prediction adds the gate current of the on devices and a stack factor for two series off devices.
     - ``tests/test_equations.py::test_leakage_against_the_ngspice_operating_point`` at ss and -40 °C, tt and 27 °C, and ff and 125 °C, within a factor of 1.5 (ratios 1.41, 1.27 and 1.13).
   * - R7
     - A CI budget scaled by 2.5 from eight cores to two underestimates about 800 independent runs, which scale by four.
     - medium
     - The budget is the count of runs times one measured run, with a reserve of a third, and one whole CI run is timed on two cores.
     - ``doc/budget.rst``, first entry.
   * - R8
     - ngspice starts two OpenMP threads and the second spins, so pooled runs stall (157 s for two runs that take 1.7 s alone).
     - serious
     - The copied ``.spiceinit`` ends with ``set num_threads=1``, and both sign-off configurations set the same line in ``[spice] init``.
     - ``tests/test_netlist.py`` (the written ``.spiceinit``), ``tests/test_benches.py::test_writer_empties_the_run_folder_and_sets_one_thread`` (the copy beside each bench), ``tests/test_signoff_config.py`` (both configurations), and a thread count of running ngspice processes recorded in ``doc/budget.rst``.
   * - R9
     - With the inputs near VDD the latch sets most of the comparator's offset. A first cut had 52 mV of sigma and decided a third of its samples wrongly at 50 mV.
     - serious
     - The latch is sized for offset, the prediction refers the latch to the input with the measured gain, and the ``decides_mismatch`` row holds every mismatch sample.
     - ``tests/test_strongarm.py`` refers the latch to the input through a gain held to the committed deck ``latch_gain.sp``, and holds the first cut of the plan to its measured shares within a factor of 2 and the committed sizing's offset to a 40-sample ngspice run within a factor of 1.5. The ``decision`` bench now holds every one of the 360 mismatch samples of ``decides_mismatch`` on the schematic, with a rule that the losing output never rises through half of VDD. At the sizing committed now the equations read the offset 1.8 to 2.2 times high, because the gain rule was read at the first cut, so the 40-sample case and the three gain cases of ``tests/test_strongarm.py`` and five ``offset_sigma`` points of ``make predictions`` are listed misses (*Sizing equations*, section "The StrongARM comparator").
   * - R10
     - The double exponential's tail is still 2% of the charge 840 ps after onset, so a short window fails the charge check on a correct source.
     - medium
     - Every strike runs for at least 2 ns after onset.
     - The strike benches run 2.1 ns past the onset, and the ``strike`` bench's post script integrates each source from the raw file, held at 2% by the project's row ``strike_charge``. ``tests/test_strike.py`` holds the integral to the analytic truncated integral, errors of 1.99% and 2.01% to the row, and a window cut at 500 ps (10.9%) to a failure. The planted fault ``strike_i0_from_tau_a`` must fail the row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a stored 1, N2 and N5 (on Q) and N0 (on S1) are all off. A floorplan that groups N0 with N2 or N5 lets one strike pull Q and S1 down together. No locked separation limit keeps them apart.
     - serious
     - The project's own rows in ``signoff/rsp14t.placement.project.toml`` keep N0 1.5 um from N2 and N5, and N3 1.5 um from N1 and N4 (the mirror case with a stored 0). The floorplan puts N0 in the top row and N2 and N5 in the bottom row, and N1 and N4 in the top row with N3 in the bottom row.
     - ``make two-node`` (tt, 27 °C, schematic) shows the case: 12 fC pulled from each of Q and S1 flips the cell (``flip_q_s1 = 1``). ``make placement`` on the drawn cell holds the new rows, and ``tests/test_placement.py`` has their limit cases.
   * - C2
     - The placement check found devices by their TEXT labels, which connect nothing. A generator that swapped the nets of the sites labelled N0 and N3 would pass LVS and every distance, with the real S1 pull-down beside the off pMOS.
     - serious
     - The placement check extracts the layout's devices and nets and checks that the device under each label is connected as the connection table says.
     - ``tests/test_placement.py`` (a cell with the nets of N0 and N3 swapped fails the identity check while its distances pass), ``make placement`` on the drawn cell, and two planted faults that pass LVS. ``labels_n1_n4_swapped`` swaps the labels of N1 and N4, which share one diffusion, so every distance row passes and only the identity part catches it. ``labels_n0_n3_swapped`` swaps the labels of N0 and N3, which the identity part catches, but the distance rows ``n0_from_off_pmos`` (1.400 um) and ``n3_from_off_pmos`` (0.620 um) fail on it too, so it does not prove the identity part alone. ``tests/test_label_faults.py`` draws the cell with each patch and holds these outcomes.

Case C1 and the runs below were recorded on the feasibility sizing, which ``tests/test_two_node.py`` still holds them to. At the optimised sizing of the sizing study none of the three pairs flips the cell (``flip_q_s1``, ``flip_q_qb`` and ``flip_s0_qb`` all 0). The ``make two-node`` run of case C1 also strikes two more pairs. Q pulled down with QB pushed up (N2 beside P2, which the locked limits already separate) flips the cell too (``flip_q_qb = 1``). S0 and QB pushed up together (P1 beside P2, which no limit separates) does not flip it (``flip_s0_qb = 0``). That pair has no separation row, and it has been run at tt and 27 °C only.

Review of the first drawn cell
------------------------------

The first cell landed clean in DRC, LVS and extraction. Its checks and tests were then read and probed on a copy of the project. Each case below was repaired and is now held by a test or a planted fault. The tests of D1, D2, D5, D6, D7 and D8 fail on the code before the repair and pass after it. D3 adds a fault that the placement check already caught, and D4 adds limit cases that the check already met, with one clearer message.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The two-node strike deck read its last sample whatever its time. With ``charge=1u tau_a=2p tau_b=1p`` the transient stops at 99 ps ("Timestep too small"), ngspice exits 1, and the deck still printed three flags of 0, which its test accepted.
     - The deck refuses a run whose last time point falls short of its 2.1 ns window, and prints no flag then. The test requires exit status 0 and no aborted run, and holds the three figures that case C1 relies on.
     - ``tests/test_two_node.py``: ``test_deck_holds_the_flags_of_case_c1`` (``flip_q_s1 = 1``, ``flip_q_qb = 1``, ``flip_s0_qb = 0``) and ``test_deck_refuses_a_run_that_stops_early``.
   * - D2
     - The Makefile loaded the placement rule with ``-include mk/*.mk``, so with ``mk/placement.mk`` missing ``make placement`` did nothing and exited 0, and ``make test`` ran no placement check.
     - The Makefile includes ``mk/placement.mk`` by name, so its absence stops make.
     - ``tests/test_makefile.py::test_missing_placement_rule_fails``.
   * - D3
     - With the labels of N0 and N3 swapped, two distance rows fail as well, so the fault was still caught with the identity verdict removed from the check.
     - A second fault swaps the labels of N1 and N4, which only the identity part can catch. The patch headers and case C2 say what each fault proves.
     - The ``[[fault]]`` entry ``labels_n1_n4_swapped`` and ``tests/test_label_faults.py``.
   * - D4
     - Only ``n0_from_q_nmos`` had cases at its limit, and bad rows that the check refuses (a limit of 0, a negative, infinite or boolean limit, an empty ``from`` list, a device in its own ``from``) had no case.
     - N3 cases at 1.495, 1.500 and 1.505 um and at unequal gaps to N1 and N4 in both orders, and one case file for each bad row. A device in its own ``from`` now gets its own message instead of "repeats a device".
     - ``tests/test_placement.py``: ``test_gap_at_limit``, ``test_row_reports_least`` and ``test_bad_limits_fail``.
   * - D5
     - ``README.md`` and the comment above ``TRACKS`` said that S1 lies two tracks above Q. The generator puts it four above.
     - Both now give the rule that sets the order (where stubs of the two rows share an x, the top row's track lies at least two tracks higher) and the distances as drawn.
     - ``tests/test_layout.py`` held the track order and the README's distances until the second floorplan replaced the tracks. Those tests went with the tracks.
   * - D6
     - ``sizer/netlist.py`` and ``sizer/sizing.py`` imported each other.
     - The connection table and the port list live in ``sizer/topology.py``, which the loader, the netlist writer, the layout generator and the placement check import. The generator uses it to refuse a device drawn in a chain of the wrong kind and a port left without a label.
     - ``tests/test_imports.py`` (no import circle in the package, one connection table) and ``tests/test_layout.py`` (``test_chain_of_the_wrong_kind_is_refused``, ``test_port_without_a_label_is_refused``).
   * - D7
     - The RSP-14T cells were extracted with capacitance only, where the specification asks for RC extraction.
     - ``parasitics = "rc"`` on the four RSP-14T cells of ``signoff/rsp14t.toml``. The primitive sheet keeps capacitance only.
     - ``tests/test_signoff_config.py::test_cells_are_extracted_with_resistance``, and the ``pex`` check of ``signoff run``.
   * - D8
     - On a clean clone with an empty HOME and no ``.venv``, ``make`` fell back to the system ``python3``, which has no gdstk, and stopped with a traceback.
     - ``make`` and ``make test`` make ``.venv`` and install the package first, through the target ``.venv/installed``. ``.ci/run`` calls ``make`` and ``make test`` and installs no Python package itself.
     - ``tests/test_makefile.py::test_fresh_tree_installs_the_package_first``, which runs ``make -n`` and ``make -n test`` on a copy without ``.venv``, and ``.ci/run`` on a clean clone.


Second round: the wiring of the drawn cell
------------------------------------------

The plan's second round of review read the extraction of the first drawn cell. Its figures (5.9 fF of wiring on QB, 4.6 fF on Q, 4.2 fF on S0, 2.1 fF on S1, and 2.50 ns and 2.98 ns of write time at ss and -40 °C) were run again here on the committed layout. ``signoff extract`` and ``sizer/parasitics.py`` give 5.94, 4.62, 4.16 and 2.14 fF, with 2.37 fF between Q and QB, and the deck ``tests/cases/decks/write_time.sp`` on the extracted cell gives 2500 ps writing a 0 and 2982 ps writing a 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The five Metal2 tracks across the cell put most of each storage node's capacitance in wiring, so the write time at ss and -40 °C on the extracted cell is 2.50 ns against 0.90 ns without the wiring.
     - serious
     - The equations take each node's wiring from the extraction of the current layout, and the next floorplan cuts it.
     - ``tests/test_equations.py``: ``test_node_wiring_is_the_merged_extraction`` and ``test_write_time_at_ss_cold_against_the_extracted_cell`` (both directions, within a factor of 1.5). ``tests/test_parasitics.py`` holds the wiring to the recorded figures of the committed layout within 10%. The second floorplan cuts the wiring to 2.05, 2.14, 1.04 and 1.00 fF on Q, QB, S0 and S1 and the write time at ss and -40 °C to 1668 ps (*Layout of the RSP-14T cell*).
   * - R12
     - Round wiring targets hid that no layout closes the write-time row at this sizing.
     - serious
     - Each node's wiring allowance comes from the equations' sensitivity of write time to 1 fF more on that node, in both directions.
     - ``make predict`` prints the sensitivity at ss and every temperature, and ``test_write_time_grows_with_wiring_on_s1_more_than_on_s0`` holds its pattern. The write-time study with its three attempts comes with the optimiser (``missing:optimiser``).
   * - R13
     - Writing a 1 is slower than writing a 0 on the drawn cell, so a bench that writes one value misses the worse case.
     - serious
     - The equations predict both directions from each node's own wiring and report the worse.
     - ``test_writing_a_one_is_predicted_slower_on_the_drawn_cell``, ``test_worst_write_takes_the_slower_direction_in_both_orders`` and ``test_a_cell_that_cannot_be_written_reports_no_write_time``. The ``write_time`` bench writes both values in one run and reports the worse, by ``.meas`` and by numpy. ``tests/test_benches.py`` holds both methods and the choice of the worse to hand-computed crossings of a stand-in cell whose nodes ramp, once with the 1 slower and once with the 0 slower. On the extracted cell the 1 is slower at all fifteen points (``doc/benches.rst``).
   * - R14
     - Under RC extraction the named storage nets carry no capacitance, so wiring read by net name is zero.
     - medium
     - The wiring of a node is summed over the net and its pieces, merged by base name.
     - ``tests/test_parasitics.py`` extracts the cell with and without resistance into temporary copies and holds the merged totals of Q, QB, S0 and S1 to the capacitance-only ones within 1%.
   * - R15
     - The critical charge of QB depends on its wiring about four and a half times more than the plan estimated.
     - medium
     - The critical charge is predicted from the restoring current over the strike, integrated with each node's wiring, and held to simulation at two wirings.
     - ``test_critical_charge_of_qb_against_the_extracted_cell`` at ss and 125 °C, with the drawn wiring and with QB's wiring removed, within a factor of 1.5 of an ngspice bisection on the extracted cell. ``make predictions`` sets the equations' lesser candidate beside the ``qcrit`` bench at nine points.
   * - R16
     - ``signoff extract`` deletes ``build/extracted/rsp14t.spice`` when it fails, and a trial layout that fails the match had no stated outcome.
     - medium
     - Every optimiser trial extracts in its own folder under its own cell name.
     - The optimiser is not built yet (``missing:optimiser``). The tests that extract do so in temporary copies of the project, never over ``build/extracted/``.


Review of the equations and the cell benches
--------------------------------------------

After the equations and the cell benches landed, ``.ci/run`` was run on a clean clone on another machine, and the benches and ``make predictions`` were probed on a copy of the project. Each case below was repaired, and each is held by the test or planted fault that it names. The tests fail on the code before the repair and pass after it, except where a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - E1
     - On an AMD EPYC host with an empty HOME, the rerun of one section of the device table gave ``dibl_onset_mv_per_v`` index 3 as 19.5223 against the committed 19.5224. OpenBLAS picks its kernels by processor, and pip installed whatever versions the registry served that day.
     - ``constraints.txt`` pins every Python package of the environment, pip and setuptools included, and the ``.venv`` rule passes it to pip both as ``-c`` and as ``--build-constraint``. The rerun is compared with the committed table to one unit in the sixth significant digit that the table writes, and the exact comparison of two runs on one machine is a test of its own.
     - ``tests/test_devices.py``: ``test_one_section_reruns_to_the_committed_values``, ``test_one_section_reruns_exactly_on_one_machine`` and ``test_last_digit_comparison`` (19.5223 against 19.5224 in both orders passes, two units fail). ``tests/test_makefile.py``: ``test_every_installed_package_is_pinned`` and the constraint flags in ``test_fresh_tree_installs_the_package_first``. The old exact test cannot be made to fail on this machine, so E1 is held by the comparison's own cases and not by a rerun on another processor.
   * - E2
     - With N4 at 0.45 um (the ``n4_wide`` sizing) the equations predict read SNM of 102 mV at ff and 125 °C, and ``make predictions`` set it beside the committed run's 151.9 mV and printed "agree" and PASS.
     - ``make predict`` refuses a schematic netlist that was not written from its sizing, and records in ``predictions.csv`` the netlist and the extracted cell it used, each with its sha256. ``make predictions`` exits 2 when the sign-off run read another netlist (the ``inputs`` of its ``report.json``) or measured another extracted cell.
     - ``tests/test_predictions.py::test_predictions_of_the_n4_wide_sizing_fail_against_the_committed_run``, the one-character hash cases, and the cases of a missing or garbled ``report.json``. ``tests/test_predict.py::test_a_netlist_of_another_sizing_is_refused`` and the cases of an edited netlist and of an extraction older than its views.
   * - E3
     - With the ``write_time/ss_temp_-40`` run folder and its line in ``values.csv`` removed, the three write-time figures at ss and -40 °C read "pending", and the result was PASS, because the row is on ``signoff/pending``.
     - A figure whose bench the configuration has is a miss when it is missing, whether its row is pending or not. "pending" is left for a pending row whose bench is not configured.
     - ``tests/test_predictions.py``: ``test_a_missing_write_time_run_of_the_real_run_fails`` (that case, on a copy of a real run) and ``test_a_missing_figure_of_a_pending_row_with_a_configured_bench_fails``. ``test_a_missing_figure_of_a_pending_row_without_a_bench_is_pending`` keeps the other side.
   * - E4
     - The pending key ``rsp14t:spec:write_time*`` also covered the project's row ``write_time_twice``. With the numpy crossing moved to WL at 0.9 VDD, ``signoff run --only spec`` printed ``fail write_time_twice: 8.00 ps (at most 1)`` marked open, and the run still ended OPEN.
     - Every specification key of ``signoff/pending`` names its row alone (``write_time``, ``strike_q``, ``strike_s0``, ``strike_s1`` and ``strike_mc``, which also covered the stretch row ``strike_mc_zero``).
     - The planted fault ``write_time_wl_at_90`` (``fails = "spec:write_time_twice"``) and ``tests/test_signoff_config.py::test_each_pending_row_of_the_project_covers_one_row``, with the cases of ``test_a_pending_key_must_cover_one_row``.
   * - E5
     - With ``held`` reduced to ``stored_1`` alone in the write-time bench, its tests still passed, because the stand-in cell gave both instances the same difference.
     - A second stand-in sets the difference of each instance apart, and the state check is held with one instance under 0.9 VDD and the other over it, both ways round.
     - ``tests/test_benches.py``: ``test_write_time_state_check_reads_each_instance`` and ``test_state_check_on_one_instance_is_caught``, which runs copies of the bench with the reduced check.
   * - E6
     - At ss and -40 °C ``write_1_ps`` is 2996.09 ps with ``tran 1p`` and 2994.23 ps with ``tran 20p``, while ``.meas`` and numpy agree within 0.004 ps at both steps, because they read the same samples.
     - The write time at ss and -40 °C is held to a run with a ten times smaller largest step (``tran 1p 12n 0 0.1p``) within 1 ps. ``doc/benches.rst`` says what the agreement of ``.meas`` and numpy proves and what it does not.
     - ``tests/test_second_methods.py``: ``test_write_time_holds_with_a_tenfold_smaller_step`` (shift 0.09 ps) and ``test_step_check_catches_a_20p_step`` (1.94 ps). The first of these passes on the old bench too, because the bench's own step was already fine enough. The case was a missing check, not a wrong figure.
   * - E7
     - Leakage at sf and -40 °C was predicted at 1.977 times its figure on the extracted cell, a hair inside the factor of 2. The on devices' gate current (20.6 of 21.7 pA) was about twice what ngspice finds in the whole cell (10.3 pA). No term was counted twice. The model scaled the gate current of a 1 um wide device by area, while in the kit the gate-to-channel tunnelling per um2 falls steeply at narrow widths (0.15/0.13 um pMOS: 2.77 pA predicted against 0.95 pA), and extracted devices (``pre_layout=0``) have a shorter gate overlap (0.66 pA).
     - The device table carries the on-state gate current per um2 of devices 0.15, 0.3, 0.5 and 1 um wide at L = 0.13 and 1 um, for schematic and extracted devices, at every corner and temperature. The leakage interpolates it in 1/W and 1/L and takes the extracted figures for an extracted cell. All 15 points now lie between 1.03 and 1.14 (``doc/equations.rst``).
     - ``tests/test_equations.py``: ``test_gate_current_of_one_device_at_sf_and_minus_40`` (an on and an off device of each kind, schematic and extracted, against single-device ngspice runs), ``test_on_gate_current_of_narrow_devices_at_tt_and_27`` and ``test_leakage_at_sf_and_minus_40_against_the_extracted_cell`` (within 1.5). The drain-to-gate current of the off pMOS on extracted devices stays 2.2 times high, a listed miss, because it is a small part of the cell's leakage.


Review of the strike benches and the wiring check
-------------------------------------------------

After the strike benches, the critical charge study and the wiring check landed, their figures were held to independent decks, and a probe on a copy of the project found the four cases below. Each was repaired and is held by the test that it names. The tests fail on the code before the repair and pass after it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - G1
     - The wiring check kept its listed misses in a list of its own, which CI does not print, while every other unmet figure stands in ``signoff/pending``.
     - The two directions stand in ``signoff/pending`` as ``wiring:write_0`` and ``wiring:write_1`` with their figures. ``make wiring`` reads them there (``--pending``), and its own list is gone. The rules are unchanged: an unlisted direction over 1.25 fails, and a listed direction within 1.25 fails and names the row to remove. A pending line without a reason or without a key of the form NAME:CHECK, a wiring row of another direction and a repeated wiring row stop the check.
     - ``tests/test_wiring.py``: ``test_a_listed_miss_that_is_over_passes_with_its_reason``, ``test_a_listed_miss_that_is_met_fails``, ``test_a_listed_miss_that_is_met_names_its_pending_row``, ``test_a_listed_miss_does_not_cover_the_other_direction``, ``test_a_pending_list_without_the_wiring_rows_fails_a_direction_over``, ``test_a_bad_pending_list_cannot_be_judged`` (a reason run on to a second line, a key without a check, a key without a reason, an unknown direction, a repeated row and a missing list) and ``test_make_wiring_reads_the_pending_list``.
   * - G2
     - The specification asks for a transistor-level write-and-read pattern test on an array of at most 16 x 16, or a trimmed one, in this release, and ``signoff/pending`` listed only the next release's 8 x 8 array.
     - ``signoff/pending`` holds ``missing:array-pattern`` until the test is built.
     - ``signoff run``, which compares the pending list with the locked one.
   * - G3
     - In a copy of a ``write_time`` run folder at ss and -40 °C, ``write_1_ps = nan`` in ``run.log`` gave exit 0 and ``write_time_difference_ps = 0.00368``, because Python's ``max()`` keeps a NaN only as its first argument.
     - The post scripts refuse a printed figure that is not a finite number, and ``python -m sizer.benches post`` refuses every figure that it would print unless it is finite, printing none.
     - ``tests/test_benches.py``: ``test_write_time_post_refuses_a_figure_that_is_not_finite`` (``nan``, ``inf`` and ``-inf`` in each of ``write_0_ps``, ``write_1_ps`` and ``write_time_ps``, on copies of a real run of the bench on a ramp stand-in cell), ``test_write_time_post_command_exits_1_on_a_nan_write_1`` and ``test_post_prints_nothing_when_a_computed_figure_is_not_finite``.
   * - G4
     - When neither candidate flipped up to 240 fC, the ``qcrit`` bench stopped with exit 1, so a cell that meets the critical-charge row by a wide margin failed it as missing, and the other six node-states were never struck.
     - The bench prints the bound as ``critical_charge_fc`` with ``critical_charge_censored = 1``, prints no ``weakest_is_qb_stored_1``, and strikes the other six at the bound. Every other run prints ``critical_charge_censored = 0``. A censored figure is a lower bound (*Strike benches*).
     - ``tests/test_qcrit.py``: ``test_command_bench_prints_the_bound_as_a_censored_figure_when_nothing_flips``, ``test_command_bench_counts_an_other_flip_at_the_bound``, ``test_command_bench_with_one_candidate_flipping`` (each candidate alone) and ``test_command_bench_with_both_candidates_flipping_takes_the_lesser`` (both orders), on a stand-in striker.

Third round: strike benches, second floorplan and comparator benches
---------------------------------------------------------------------

Before the strike benches, the second floorplan and the comparator benches were built, their plan was reviewed once more by one reviewer who had no part in it, with the requirements, the plan and the work orders, and with its own pair, comparator and strike decks on the kit. The cases below were fixed in the plan. The strike and floorplan cases are now built and held. The comparator cases wait for the parts that carry them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The offset law was to be held to Monte Carlo of the comparator with only its pair mismatched. At 4/4 um the comparator gives 5.6 mV (2.7 mV in a second comparator) against 1.38 mV from the law's area term, because its dynamics add to the pair's mismatch, so the test would fail on correct code and its planted fault would prove nothing.
     - serious
     - The law is tested on a static pair of two nMOS at the comparator's current density, 40 samples at 0.15/0.13 um and at 4/4 um, within 30%. The comparator's own offset is held to its prediction by the factor-2 test of ``make predictions``.
     - ``tests/test_offset_law.py`` runs the static pair (``tests/cases/strongarm/static_pair.sp``) at the input pair's current per square at the onset of regeneration, and the ``[[fault]]`` ``offset_law_no_area`` of ``signoff/strongarm.toml`` fails it at both sizes. The law's length term now follows the device's threshold roll-off with length, because the earlier constant of 1 mV a nm gave about 2.8 mV at 4/4 um, twice the Monte Carlo sigma there. The factor-2 test of ``make predictions`` holds the comparator's own offset sigma to its prediction at tt, ss and ff.
   * - R18
     - The CI budget counted 120 comparator decisions under mismatch where the locked row needs 360, and an offset search as one short run where 14 transients take 4.9 s, about 65 CPU-minutes in all.
     - medium
     - The counts are corrected, and the offset search opens at plus and minus 50 mV and widens only when its bracket fails.
     - The strike benches' runs are counted in *CI budget*, entry 6, with one measured extracted run of each bench, a reserve of a third and a timed clean-clone CI run on two cores. The comparator's 735 runs (375 decisions and 360 offset searches) are counted in *CI budget*, entry 9. Every offset search of the committed sizing ended in its first bracket, in 9 transients.
   * - R19
     - The layout rule kept Q from QB and S0 from S1, but allowed QB beside S1 and Q beside S0, which move in opposite directions in a write and cost the most (about 390 ps per fF between S1 and QB at ss and -40 °C).
     - medium
     - Every pair that moves in opposite directions is kept apart (Q and QB, S0 and S1, QB and S1, Q and S0). Q may run with S1 and QB with S0.
     - ``make wiring`` and its ratio of 1.25. The second floorplan keeps QB from S1 (0.04 fF) and Q from S0 (0.08 fF) apart but for right-angle crossings, but Q and QB run side by side on Metal1 straps 0.31 um apart for about 4.1 um, which breaks the rule, and couple by 0.78 fF. Its ratios of 1.86 and 1.96 are listed misses.
   * - R20
     - Which of QB with a stored 1 and Q with a stored 0 is weakest depends on the layout's asymmetry alone, so a Monte Carlo bench that strikes one committed node can strike the wrong one after a layout change.
     - medium
     - ``strike_mc`` strikes both candidates in every sample. A check on the fresh extraction bisects the two and strikes the other six node-states once at the lesser charge, and none may flip.
     - The ``strike_mc`` bench and the ``qcrit`` command bench, whose project rows ``weakest_candidates`` and ``weakest_critical_charge`` run at tt, ss and ff and three temperatures in every ``signoff run``. On the first floorplan the extracted cell makes Q with a stored 0 the weaker, 56.5 fC against 57.9 fC at ss and 125 °C (the ``qcrit`` bench in the ``signoff run`` of 23 December 2026), the reverse of the lumped schematic of the plan.

The review also found a strike of 240 fC on Q recovered within 1.62 ns at ss and -40 °C, so that a 2 ns window would decide every flip. That holds for Q with a stored 1 on the extracted cell, but not for its mirror. QB with a stored 0, pulled down by 240 fC at ss and 125 °C, still stands at 0.754 V 2.1 ns after the onset, and rises through 0.9 VDD only 2.53 ns after it (a 12 ns copy of the study's deck ``benches/strike_node.sp``, run on 23 December 2026 on the extracted cell). QB carries 5.9 fF of wiring against 4.6 fF on Q, and its two stacked 0.15/0.13 um pull-ups charge it slowly. Under the specification's rule a cell that is still on its way back at the end of the window counts as flipped, so the critical charge study (``make qcrit`` of 23 December 2026) reports QB with a stored 0 at 144.6 fC at ss and 125 °C, 176.5 fC at 27 °C and 211.2 fC at -40 °C, and marks each "not restored" rather than "upset". These figures are far above the candidates' and do not change the weakest node-state, and the window was not lengthened for them.


Review of the second floorplan's plan
-------------------------------------

Before the second floorplan was committed, its plan (rows, diffusion sharing, layers and an estimate of each storage node's wiring) was given with the specification to one reviewer who had no part in it, with the task of breaking it against the wiring allowance, the separation limits and the tiling. The reviewer measured wire capacitance per um on Magic test structures, extracted a sketch of the plan's routing, and ran the write-time bench with that wiring added to a wireless extracted cell. It drew no full cell and ran no DRC or LVS. The generator was written while the review ran, and each finding below was then checked against the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 24 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The plan estimated 0.8 fF on Q and QB and 0.35 fF on S0 and S1 at 0.1 fF per um. Magic gives 0.086 fF per um for lone Metal1 and 0.12 fF more beside a neighbour 0.29 um away, and the routes are longer than stated (S1 about 5.5 um). The sketch carried 2.36, 2.20, 1.15 and 1.15 fF and gave ratios of 1.86 and 1.99. Even the plan's own figures give 1.26 and 1.28.
     - serious
     - None in this floorplan. The drawn cell carries 2.05, 2.14, 1.04 and 1.00 fF and gives 1.86 and 1.96, close to the sketch. Both directions stay listed misses with the analysis of the node that exceeds (Q and QB) in *Layout of the RSP-14T cell*.
     - ``make wiring`` and its two listed misses.
   * - F2
     - The Q and QB straps run side by side over about 4.5 um of the cell at 0.45 um pitch and couple by 0.5 to 0.9 fF, which breaks the rule that no storage-node track runs the cell's width.
     - serious
     - Not fixed. Each node's pMOS drain now stands over its nMOS drain (inverter columns), as the reviewer proposed, but the cross-coupling still has to cross the 1.5 um gap of the nMOS row. The drawn straps couple by 0.78 fF. Another 0.3 um between them (``make wiring`` on a trial copy of the generator, 23 December 2026) gave 0.52 fF and ratios of 1.81 and 1.90, so the spacing was left at one pad pitch. The straps cover 0.93 to 5.67 um and 1.32 to 6.06 um of the 6.99 um cell, which is listed as a miss of the floorplan.
     - ``tests/test_layout.py::test_storage_nodes_stay_off_the_cell_edges`` (no storage node reaches within 0.5 um of a side edge) and the figures of ``make wiring``.
   * - F3
     - Measured at the wireless point, one fF between S1 and QB costs 1345 ps when a 0 is written and one fF between Q and S0 1380 ps when a 1 is written, three and a half times the figure in the plan. Right-angle crossings of the S0 and S1 risers over the straps are therefore not cheap.
     - serious
     - The drawn crossings couple QB and S1 by 0.04 fF and Q and S0 by 0.08 fF. They are recorded with their cost, and a floorplan that keeps the risers off the straps' span is left to a later attempt. The measured sensitivities replace the plan's in the layout document.
     - The table of write time with one node's wiring removed in *Layout of the RSP-14T cell*.
   * - F4
     - N2's and N0's QB gates must cross the lower Q strap to reach the upper QB strap, and with row B centred N2's rising poly stands 0.345 um from P2's falling poly, under the poly space. The end of the Q strap is exactly 0.18 um from the QB drain line.
     - serious
     - N2 and N1 share their poly columns with P4 and P2, so no gate poly rises or falls beside another. The QB pads sit on the columns at the upper strap level and the columns cross the Q strap in poly. The 0.18 um at the end of the Q strap is the Metal1 space rule and stays.
     - DRC of the cell and its three other sizings, and the generator's own Metal spacing check.
   * - F5
     - P1's and P5's pads at their gates leave the S1 jog 0.085 um from the S0 contact, and S1's Metal2 passes 0.02 um from P7's QB pad.
     - medium
     - The pad levels keep the Metal1 space from every contact of the row, and S1's Metal2 jog runs in the channel between the straps, clear of every pad.
     - DRC, and ``Drawing.check_spacing``.
   * - F6
     - The bitline via on its contact comes within 0.05 to 0.2 um of a Metal2 word line.
     - medium
     - The word line is Metal3, and its via stacks stand one Metal2 space plus a landing away from each bitline.
     - DRC of the four sizings.
   * - F7
     - BL and BLB at half a space from the side edges face the next column's lines at 0.21 to 0.31 um, 0.67 to 1.06 fF a cell, about a third of the 20 fF bitline load over a 16-row column.
     - medium
     - Not fixed in this floorplan. A shielding supply line on each side edge costs about 0.4 um of width. It is left for the array pattern test to measure, and listed as an open item.
     - Not covered yet.
   * - F8
     - With the well kept inside the side edges the cell grows to 7.15 um.
     - minor
     - The well runs to both side edges and merges with the mirrored neighbours' wells, and the well ties stand 0.24 um inside it.
     - DRC of the cell and the 2 x 2 tile.
   * - F9
     - ``[QB P2 a3]`` is not the mirror of ``[Q P4 a6]``.
     - minor
     - The drawn row B is ``[Q P4 a6]`` and ``[a3 P2 QB]``, mirrors with their drains outside.
     - ``tests/test_layout.py::test_p2_to_p3_distance_matches_a_hand_calculation``.
   * - F10
     - The chain primitive put every pad of a chain on one side, while the plan mixes them.
     - minor
     - ``chain`` takes a pad side for each gate, and 0 for a gate whose poly the cell extends.
     - ``tests/test_layout.py``: ``test_chain_draws_each_gate_pad_on_its_own_side`` and ``test_chain_refuses_a_wrong_list_of_pad_sides``.

Checked and found sound by the reviewer: every separation row in all four sizings, the height of about 4.8 um before the rails moved inside the cell, the rails on the edges, diffusion clearance across the mirrored edges, and the a3, a6 and Q jumper routes. Not checked by the reviewer: DRC, LVS, the tile, wire resistance, critical charge and SNM. Those were run on the drawn cell by ``signoff run``.

Review of the tile's views
--------------------------

After the views landed, a transistor-level run of the extracted tile, tied to VSS as its LEF allows, found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 24 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - The tile's LEF joins its two VSS rails, which only the substrate joined, so reads of one row lost their split.
     - major
     - A Metal4 strap over each column joins them.
     - ``make lef-joins``, the row ``tile_reads`` and the faults ``tile_vss_unstrapped_*``.
