Strike benches
==============

The RSP-14T cell is hardened against a particle strike on one storage node. Three benches and two studies measure that hardening on the extracted cell (``parasitics = "rc"``). Every strike is the double exponential of equations (1) and (2) of the reference paper, I(t) = I0 (exp(-t/tau_a) - exp(-t/tau_b)) from the onset, with tau_a = 200 ps and tau_b = 50 ps. Each deck computes I0 = Q / (tau_a - tau_b) from its ``.param`` values, so a change of Q reaches the current, and no deck writes I0 as a number. With RC extraction each source is tied to the named net (``xq.q``), the star point of the node's resistor pieces.

A strike starts at 100 ps, after the stored state is read at 90 ps, and the transient runs to 2.2 ns, 2.1 ns past the onset. A cell counts as not flipped only when, at the end of the window, Q - QB and S1 - S0 are both still at least 0.9 VDD in the stored sense. Any other end, a cell still on its way back included, is a flip.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Bench
     - Stimulus
     - Figures
     - Second method
   * - ``strike``
     - Three instances storing a 1 (Q = S1 = VDD, QB = S0 = 0), each struck with 24 fC at one node: Q pulled down (``xq``, the drain of N2), S0 pushed up (``xs0``, the drain of P1) and S1 pulled down (``xs1``, the drain of N0).
     - ``flip_q``, ``flip_s0``, ``flip_s1``, the peak excursion towards the upset of each struck node and of the node that blocks the upset (QB for Q and S1, Q for S0), and ``charge_q_fc``, ``charge_s0_fc`` and ``charge_s1_fc`` by ``.meas integ``
     - the post script integrates each source's current from ``strike.raw`` with numpy and prints ``strike_charge_error_pct``, held at 2% at most by the project's row ``strike_charge``
   * - ``strike_mc``
     - Two instances, one mismatch sample a run: QB pushed up with a stored 1 (``xqb``) and Q pushed up with a stored 0 (``xq``), 24 fC each.
     - ``flip_qb_stored_1``, ``flip_q_stored_0``, ``flip_weakest`` (1 when either flips) and the peak of each struck node
     - the critical charge of both candidates, bisected by the ``qcrit`` bench
   * - ``qcrit``
     - A command bench (``python -m sizer.qcrit bench``) that writes one-instance decks from ``benches/strike_node.sp`` with sign-off's header and extracted cell. It bisects the two candidates and then strikes each of the other six node-states once with the least charge that flipped a candidate.
     - ``critical_charge_qb_stored_1_fc``, ``critical_charge_q_stored_0_fc``, ``critical_charge_fc`` (the lesser), ``critical_charge_censored``, ``weakest_is_qb_stored_1``, ``other_strike_fc``, a ``flip_`` figure for each of the six others and ``other_flips``
     - the equations' critical charge of both candidates in ``make predictions``, and at ss and 125 °C a bisection of QB with a stored 1 by the equations' own test deck, whose source, onset and flip rule are written apart (on the feasibility sizing's cell drawn by the current generator, 47.58 fC in both, ``test_critical_charge_of_qb_matches_a_second_deck``; on the optimised cell both hold at 240 fC and upset at 1000 fC)

The locked rows ``strike_q``, ``strike_s0`` and ``strike_s1`` read the ``strike`` bench, and ``strike_mc`` (mean of 40 samples at most 0.10) and its stretch row ``strike_mc_zero`` (no sample flipped) read ``strike_mc``. All are held at tt, ss and ff at -40, 27 and 125 °C. The project adds three rows at the same points: ``strike_charge`` (at most 2%), ``weakest_candidates`` (``qcrit.other_flips`` at most 0) and ``weakest_critical_charge`` (``qcrit.critical_charge_fc`` at least 24 fC).

A candidate that does not flip at the bound of 240 fC prints no critical charge of its own. When neither candidate flips, the bench prints the bound as ``critical_charge_fc`` with ``critical_charge_censored = 1``, prints no ``weakest_is_qb_stored_1``, and strikes the other six node-states at the bound. A censored figure is a lower bound: the cell's critical charge is at least 240 fC, and how far above it lies is not measured. The ``weakest_critical_charge`` row still reads it, since a lower bound above 24 fC meets that row. Every run in which a candidate flips prints ``critical_charge_censored = 0``. The critical charge study (``make qcrit``) says the same when no node-state flips at any point, and ``make mc`` then strikes at ss and 125 °C, where every earlier cell was weakest, and reports the mismatch samples that hold the bound as lower bounds, without a mean or a sigma. At the first sizing no run was censored: in the critical charge study of 23 December 2026 its two candidates flipped between 47.1 and 72.0 fC. At the optimised sizing every run is censored: no node-state flips up to 240 fC at any of the nine points (*Critical charge of every storage node*).

Which of QB with a stored 1 and Q with a stored 0 is weaker depends on the layout's asymmetry alone, because the two are mirrors in the connection table. ``strike_mc`` therefore strikes both in every sample. The ``weakest_candidates`` row then makes sure that no other node-state is weaker on the current extraction: a layout change that made a third node-state flip below the candidates would fail it.

``tests/test_benches.py`` holds the two decks' own rules on stand-in cells whose storage nodes keep their ``.ic`` on a large capacitor (``tests/cases/benches/held_ic_cell.spice``) or move to set levels 1 ns after the start (``late_state_cell.spice``). The state check is read on every instance, with one instance at a time lowered under 0.9 VDD, and a copy of the ``strike`` bench whose check reads one instance only misses the lost state of another. The flip rule is held at Q - QB and at S1 - S0 of 1.079 V and 1.081 V at the end of the window, with a half-way end, and ``flip_weakest`` is held to either candidate alone. Both benches also run on the extracted cell at ss and 125 °C, where nothing flips.

To run a bench alone, use ``python -m sizer.benches run strike --corner ss --temp 125``. ``signoff sim signoff/rsp14t.toml qcrit --corner ss --at temp=125`` runs the command bench at one point. ``python -m sizer.qcrit`` runs ``benches/strike_node.sp``, with the parameters ``charge``, ``stored`` and ``pull_q``, ``pull_qb``, ``pull_s0`` or ``pull_s1`` (1 pulls the node down, -1 pushes it up) on a ``.param`` line that it writes under the title.

Figures
-------

The figures below are from ``signoff run signoff/rsp14t.toml`` on the committed sizing and the first floorplan, 23 December 2026 (extracted cell, RC), in a copy of the project on eight cores. No strike flips the cell at 24 fC at any of the nine points, and no ``strike_mc`` sample flips (mean 0 of 40 at every point, so the stretch row ``strike_mc_zero`` is met as well). ``strike_charge_error_pct`` reads 0.0035% at every point, the truncation of the window and the trapezoid rule together.

.. list-table:: Peak excursion towards the upset at 24 fC, mV (struck node / node that blocks the upset)
   :header-rows: 1

   * - Corner, °C
     - Q struck / QB
     - S0 struck / Q
     - S1 struck / QB
   * - tt, -40
     - 1282.6 / 30.4
     - 120.9 / 2.08
     - 1880.5 / 2.21
   * - tt, 27
     - 1395.4 / 32.9
     - 131.2 / 2.35
     - 1870.0 / 2.20
   * - tt, 125
     - 1522.8 / 42.7
     - 159.8 / 2.96
     - 1845.2 / 2.39
   * - ss, -40
     - 1492.6 / 26.5
     - 137.6 / 2.45
     - 1960.1 / 1.95
   * - ss, 27
     - 1599.3 / 30.7
     - 149.8 / 2.73
     - 1949.9 / 1.93
   * - ss, 125
     - 1679.0 / 40.1
     - 183.5 / 3.38
     - 1897.7 / 2.10
   * - ff, -40
     - 1129.2 / 33.4
     - 110.6 / 1.79
     - 1795.0 / 2.44
   * - ff, 27
     - 1211.2 / 35.4
     - 121.6 / 2.09
     - 1784.0 / 2.51
   * - ff, 125
     - 1333.1 / 42.7
     - 148.8 / 2.70
     - 1767.3 / 2.74

A strike of 24 fC drives Q and S1 well below ground (Q to -0.48 V and S1 to -0.70 V at ss and 125 °C), where the drain junctions of their pull-downs clamp them. The cell still holds, because QB, which blocks the upset, rises by 42.7 mV at most, and S0 by 184 mV lifts Q by 3.4 mV.

.. list-table:: Critical charge of the two candidates from the ``qcrit`` bench, fC (QB with a stored 1 / Q with a stored 0)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 79.0 / 77.6
     - 73.4 / 72.0
     - 62.6 / 61.6
   * - ss
     - 73.8 / 71.0
     - 67.3 / 65.4
     - 57.9 / 56.5
   * - ff
     - 84.1 / 83.2
     - 77.1 / 76.6
     - 64.9 / 64.5

Q with a stored 0 is the weaker candidate at every point, by 0.5 to 2.8 fC, because Q carries less wiring than QB (4.6 against 5.9 fF). The least critical charge is 56.5 fC at ss and 125 °C, 2.35 times the strike rows' 24 fC. Struck with the least charge that flipped a candidate, none of the other six node-states flips at any point (``other_flips`` = 0, 26 runs a point). ``make predictions`` sets the equations' lesser candidate beside each figure. The equations also call Q with a stored 0 the weaker at all nine points, and predict 1.12 to 1.20 times the bench's critical charge. The peak excursions agree within 0.79 to 1.0 of the bench, except the rise of QB when S1 is struck, which the equations put at 1.69 to 1.76 times its 2 mV.

Charge check
------------

Over 2.1 ns the truncated integral of the source is I0 (tau_a (1 - exp(-T/tau_a)) - tau_b (1 - exp(-T/tau_b))) = 23.9991 fC, 0.004% short of 24 fC. A window cut at 500 ps after the onset would leave 10.9% of the charge out and fail the 2% row on a correct source, which is why every strike runs at least 2 ns past its onset. The numpy integral is the trapezoid rule over the raw file's own time points, and the ``.meas integ`` figure of the deck is its second reading.

The planted fault ``strike_i0_from_tau_a`` (``tests/faults/strike_i0_from_tau_a.patch``) computes I0 as Q / tau_a. Each source then delivers 18 fC, and ``strike_charge`` must fail at every point (``fails = "spec:strike_charge"``).

Critical charge study
---------------------

``make qcrit`` (``python -m sizer.qcrit study``) strikes every storage node in both stored states, with the polarity that the node's off device collects: a node at VDD is pulled down from its nMOS drain, and a node at 0 V is pushed up from its pMOS drain. It runs at tt, ss and ff at -40, 27 and 125 °C on the extracted cell, through a process pool with one run folder a worker (``build/qcrit/study/worker_N``) and one ngspice thread a run. Each node-state is struck first at 240 fC. If the cell holds, the study reports "no flip up to 240 fC" and no number. Otherwise it bisects from 0 to 240 fC, ten runs in all, to 0.47 fC, and reports the middle of the last bracket. The table is in *Critical charge of every storage node*, which ``make qcrit`` rewrites with the date, the sha256 of the extracted cell and the count of runs.

Monte Carlo
-----------

``make mc`` (``python -m sizer.montecarlo``) runs 500 fixed-seed samples of ``strike_mc`` through ``signoff sim`` at the study's weakest corner and temperature and at tt and 27 °C, and prints the count of samples that flip with its two-sided 95% Clopper-Pearson interval. At the weakest point it also bisects both candidates in each of 100 mismatch samples (seeds 1 to 100 with the kit's ``mos_<corner>_mismatch`` section) and reports the mean, the sigma and the least of each sample's lesser critical charge, so that the margin to 24 fC is known as a distribution. The figures are in *Monte Carlo strikes*, which ``make mc`` rewrites. In its run of 23 December 2026 on the first floorplan, none of 500 samples flipped at ss and 125 °C or at tt and 27 °C, so the share of flipping samples lies under 0.74% at 95% confidence at both points. At ss and 125 °C the lesser critical charge of the two candidates had a mean of 55.4 fC, a sigma of 1.30 fC and a least value of 51.8 fC over 100 samples, 24 sigma above 24 fC. Q with a stored 0 was the weaker in 62 samples and QB with a stored 1 in 38, so a bench that struck only one of them would have struck the stronger in more than a third of the samples.
