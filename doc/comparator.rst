StrongARM comparator
====================

The comparator reads the RSP-14T bitlines, so both of its inputs sit near VDD. It is a StrongARM latch: a clocked nMOS tail (TAIL), an nMOS input pair (PAIR_P on INP, PAIR_N on INN), a cross-coupled latch of nMOS (LATCH_NP, LATCH_NN) and pMOS (LATCH_PP, LATCH_PN) devices on the latch nodes XP and XN, four pMOS resets (RESET_DP, RESET_DN, RESET_XP, RESET_XN) that hold the pair's drains DP and DN and the latch nodes at VDD while the clock is low, and two output inverters (XP to OUTP, XN to OUTN). When the clock rises, the tail discharges the pair's drains and then the latch nodes, the side with the higher input falls faster, and the latch resolves. OUTP rises when INP is above INN. The ports and their functions are in the README.

``make comparator`` (``python -m sizer.netlist --comparator --sizing sizing/strongarm.toml``) writes the schematic ``build/netlist/strongarm.spice`` from the connection table ``STRONGARM_CONNECTIONS`` in ``sizer/topology.py``, one ``sg13_lv_nmos`` or ``sg13_lv_pmos`` line a device with its bulk on VSS or VDD. ``tests/test_comparator_benches.py`` checks every device line of that file against the table, its model and its sizes. The layout belongs to the next release, so ``signoff/strongarm.toml`` names the schematic with ``layout = ""``, and sign-off holds the rows through their ``/schematic`` items.

Clock
-----

The specification gives no clock, so the benches and the equations share one: 1 GHz, rising at 100 ps with a 20 ps edge (0 to 100%), high for 480 ps, falling in 20 ps and low for 480 ps. Evaluation and reset therefore each have 500 ps. ``sizer/strongarm.py`` holds the same period, edge and phase (``CLOCK_PERIOD_PS``, ``CLOCK_EDGE_PS``, ``PHASE_PS``), and a test reads the clock source of both decks and compares it with them.

Inputs
------

Each input is a 20 fF bitline capacitor. A switch of the bench connects it to its precharge source until 50 ps and opens by 60 ps, so the inputs float before the clock rises, as bitlines do after their precharge. The switch is a bench element, not part of the comparator. The charge that the input pair draws from the floating inputs as the tail falls is the kickback, and the benches see it as a real bitline would. Each output carries 5 fF.

The ``decision`` bench
----------------------

The higher input is precharged to VDD and the lower to VDD - 50 mV. The bench runs two transients of 1.1 ns, INP above INN and then INN above INP, with the precharge levels swapped by ``alter`` between them, so that both orders see one mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - ``correct``
     - 1 only when, in both orders, the right output is above 90% of VDD and the other below 10% at 595 ps, as the clock begins to fall, the other output never rose through 50% of VDD while the clock was high, and both outputs are below 10% of VDD again at 1090 ps, at the end of the reset phase. Otherwise 0.
   * - ``decision_ps``
     - the clock at 50% of VDD to the winning output at 50% of VDD, the slower of the two orders. Printed only when ``correct`` is 1.
   * - ``inp_above_ps``, ``inn_above_ps``
     - the same time in each order, printed when the winning output rose past 50% of VDD
   * - ``kickback_inp_mv``, ``kickback_inn_mv``
     - the deepest dip of each input below its precharged level while the clock is high, the larger of the two orders
   * - ``loser_peak_mv``
     - the highest level that the losing output reached while the clock was high, the larger of the two orders
   * - ``inp_above_right``, ``inn_above_right``, ``inp_above_reset_done``, ``inn_above_reset_done``
     - the parts of ``correct`` in each order

The rule on the losing output is stricter than a look at the outputs as the clock falls. The output inverters are skewed towards their pMOS so that the winning output rises early, and both latch nodes fall together before the latch resolves. With too much skew, the losing output also rises on that common fall and comes back down only once the latch has resolved. A following stage that switches at 50% of VDD would then see both outputs high, so such a run is not correct, even if the outputs sit at the rails when the clock falls.

The ``offset`` bench
--------------------

One run is one mismatch sample (``.option seed=N`` with the kit's mismatch section). The bench sets the differential input ``diff = INP - INN`` about a common mode at VDD (INP precharged to VDD + diff/2, INN to VDD - diff/2) by ``alterparam`` and ``reset``, which keep the run's sample, and takes the sign of XN - XP at 595 ps as the decision. The latch nodes settle their sign before the outputs do when the input is close to the offset.

The search bisects -50 to +50 mV in 9 steps. When every step decides the same way, the offset lies past that bracket, and a second search bisects 50 to 200 mV on that side in 10 steps. Either search ends with an interval under 0.2 mV, and ``offset_mv`` is its middle, so the figure is within 0.1 mV. A search that ends at its outer bound prints no ``offset_mv``, so its row fails rather than reading the bound. ``offset_steps`` counts the transients (9 for an offset within 50 mV, 19 otherwise).

Figures of the committed sizing
-------------------------------

These figures come from ``signoff run signoff/strongarm.toml`` on 23 December 2026 (``build/signoff/strongarm/spec/values.csv`` and each run's ``run.log``), on the schematic of ``sizing/strongarm.toml`` (gate area 12.06 um2). *Comparator sizing* (``doc/comparator_sizing.rst``) tells how the sizing was found.

.. list-table:: ``decision`` bench without mismatch
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - ``correct``
     - ``decision_ps``
     - Kickback (mV)
     - ``loser_peak_mv``
   * - tt
     - -40, 27, 125
     - 1, 1, 1
     - 110.4, 110.3, 113.9
     - 519, 520, 522
     - 28, 58, 189
   * - ss
     - -40, 27, 125
     - 1, 1, 1
     - 136.2, 137.5, 141.7
     - 502, 507, 509
     - 28, 30, 83
   * - ff
     - -40, 27, 125
     - 1, 1, 1
     - 89.4, 89.9, 93.9
     - 534, 535, 536
     - 66, 133, 314
   * - sf
     - -40, 27, 125
     - 1, 1, 1
     - 114.1, 113.6, 116.5
     - 511, 514, 515
     - 29, 53, 178
   * - fs
     - -40, 27, 125
     - 1, 1, 1
     - 107.0, 108.1, 112.9
     - 527, 527, 529
     - 28, 59, 193

All 360 mismatch samples of ``decides_mismatch`` print ``correct`` = 1. The slowest of them takes 151.5 ps at ss and 125 °C (sample 25), so the decision-time row, which the specification holds without mismatch, would be missed if it were held under mismatch. The losing output rises highest, to 456 mV, in sample 24 at ff and 125 °C.

.. list-table:: ``offset`` bench, 40 samples a point
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Sigma (mV)
     - Mean (mV)
     - Largest offset (mV)
   * - tt
     - -40, 27, 125
     - 6.71, 6.58, 6.84
     - 1.12, 0.89, 0.55
     - 12.8, 12.2, 12.8
   * - ss
     - -40, 27, 125
     - 6.65, 6.57, 6.56
     - 1.16, 1.02, 0.77
     - 12.8, 12.4, 12.0
   * - ff
     - -40, 27, 125
     - 6.68, 6.66, 7.39
     - 0.98, 0.73, 0.29
     - 12.6, 12.8, 13.6

Every search ended in its first bracket of plus and minus 50 mV (9 transients). The offset sigma meets its stretch row by 0.61 mV at ff and 125 °C, which is less than the spread of a 40-sample sigma (about 0.8 mV), so another set of seeds can land above 8 mV. At tt and 27 °C, ``make mc-offset`` ran 500 samples (seeds 1 to 500) on 23 December 2026 and gave a sigma of 5.61 mV, with a 95% interval of 5.28 to 5.98 mV (*Monte Carlo strikes*, section "Comparator offset under mismatch"). Its first 40 samples are the sign-off run's and give its 6.58 mV, so the 40 seeds of sign-off sit at the high side of the spread.

The kickback of about 0.5 V is a property of this sizing that no row bounds. The input pair's gate capacitance (24 fF at 12/0.13 um) is about as large as the 20 fF bitline, so a bitline that has been released dips by nearly half of VDD while the comparator evaluates. The array must therefore keep its word line low, or its bitlines driven, while the comparator reads, and its precharge must restore the dip before the next access.

Tests of the benches
--------------------

``tests/test_comparator_benches.py`` runs both benches at tt and 27 °C on the committed schematic and on comparators made for the purpose.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Expected
   * - a DC source of +30 or -30 mV in series with PAIR_P's gate, which is an input offset of -30 or +30 mV
     - ``offset_mv`` within 0.15 mV of it, in 9 transients
   * - the same with +195 or -195 mV, just inside the outer bound
     - within 0.15 mV, in 19 transients
   * - the same with +205 or -205 mV, just outside
     - no ``offset_mv``
   * - a comparator whose latch nodes are held apart (``tests/cases/strongarm/never_flips.spice``)
     - no ``offset_mv``
   * - two runs of one seed, and a run of another seed
     - the same figure twice, and a different one
   * - the committed comparator in the ``decision`` bench
     - ``correct`` = 1, and ``decision_ps`` equal to the slower order
   * - its outputs crossed by a wrapper
     - ``correct`` = 0 in both orders and no ``decision_ps``
   * - 2 pF more on each output, so the winner misses 90% of VDD
     - ``correct`` = 0 and no ``decision_ps``

Two figures are also compared with a second method at tt and 27 °C. The decision time of the bench is compared with the equations' time, which builds the regeneration from the latch's small-signal time constant C/gm, within a factor of 2. The kickback is compared with a hand calculation, the pair's gate capacitance C_G sharing its charge with the 20 fF bitline as the channel falls by VDD - VT/2 on average (the source from VDD - VT, the drain from VDD), dip = C_G (VDD - VT/2) / (C_G + 20 fF), within a factor of 2.
