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
     - ``tests/test_netlist_sim.py`` holds the schematic to both stored states from a ``.nodeset``. The benches (not built yet) carry the test that removes the state from each bench and must see it fail.
   * - R2
     - Q, S0 and S1 never flip the cell, so they have no critical charge, and an unbounded bisection would loop or return its bound as a number.
     - serious
     - Critical charge only for the weakest node, chosen from simulation. Q, S0 and S1 are compared through peak excursions. The bisection stops at 240 fC and reports "no flip up to 240 fC".
     - The strike bench and the critical charge study (not built yet).
   * - R3
     - Near 1 um2 the offset law with and without its area term gives nearly the same sigma, so a dropped area term would pass a test at the design's own pair.
     - serious
     - The law is tested against pair-only Monte Carlo at 0.15/0.13 um and at 4/4 um, 40 samples each, within 30%.
     - The comparator's offset test and its planted fault (not built yet).
   * - R4
     - A write-time estimate of capacitance times swing over mean current gives about 0.3 ns at ss and -40 °C against 1.12 ns, because N4 raises QB as a source follower into subthreshold.
     - serious
     - Each phase integrates C dV / I(V) from the device sweeps, subthreshold included, with S0's undershoot.
     - The write-time prediction test at ss and -40 °C (equations, not built yet).
   * - R5
     - The write-time row misses at every ss temperature, and an unmet row had no way to stand at a release.
     - medium
     - Three attempts with their best figures are recorded. If they and the analysis show the row out of reach, the specification's owner adds ``out_of_reach`` to the locked row.
     - The write-time study in ``doc/`` (not built yet).
   * - R6
     - A leakage prediction from off currents alone is 16 times low at ss and -40 °C and 1.85 times high at ff and 125 °C.
     - medium
     - The prediction adds the gate current of the on devices and a stack factor for two series off devices.
     - The leakage prediction test at three corners (not built yet).
   * - R7
     - A CI budget scaled by 2.5 from eight cores to two underestimates about 800 independent runs, which scale by four.
     - medium
     - The budget is the count of runs times one measured run, with a reserve of a third, and one whole CI run is timed on two cores.
     - ``doc/budget.rst``, first entry.
   * - R8
     - ngspice starts two OpenMP threads and the second spins, so pooled runs stall (157 s for two runs that take 1.7 s alone).
     - serious
     - The copied ``.spiceinit`` ends with ``set num_threads=1``, and both sign-off configurations set the same line in ``[spice] init``.
     - ``tests/test_netlist.py`` (the written ``.spiceinit``), ``tests/test_signoff_config.py`` (both configurations), and a thread count of running ngspice processes recorded in ``doc/budget.rst``.
   * - R9
     - With the inputs near VDD the latch sets most of the comparator's offset. A first cut had 52 mV of sigma and decided a third of its samples wrongly at 50 mV.
     - serious
     - The latch is sized for offset, the prediction refers the latch to the input with the measured gain, and the ``decides_mismatch`` row holds every mismatch sample.
     - The ``decides_mismatch`` row and the comparator's prediction test (not built yet).
   * - R10
     - The double exponential's tail is still 2% of the charge 840 ps after onset, so a short window fails the charge check on a correct source.
     - medium
     - Every strike runs for at least 2 ns after onset.
     - The strike bench's charge check at its bound (not built yet).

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
     - ``tests/test_placement.py`` (a cell with the nets of N0 and N3 swapped fails the identity check while its distances pass), ``make placement`` on the drawn cell, and the planted fault ``labels_n0_n3_swapped``, which swaps the two labels in the generator and passes LVS.

The ``make two-node`` run of case C1 also strikes two more pairs. Q pulled down with QB pushed up (N2 beside P2, which the locked limits already separate) flips the cell too (``flip_q_qb = 1``). S0 and QB pushed up together (P1 beside P2, which no limit separates) does not flip it (``flip_s0_qb = 0``). That pair has no separation row, and it has been run at tt and 27 °C only.
