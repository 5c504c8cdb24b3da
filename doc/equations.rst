Sizing equations
================

The sizing equations give every row of the RSP-14T cell and of the StrongARM comparator a predicted figure before any bench runs. You use them to screen a sizing, to see which node or device sets a row, and to check that a bench measures what it should. Every kind of prediction is held to a hand calculation or to a short ngspice run in the tests, closely enough that a factor of 2 or a swapped sense fails.

The cell's figures below come from the feasibility sizing (now ``tests/cases/layout/rsp14t_first.toml``), which was committed until the sizing study of 23 December 2026, and the comparator's from ``sizing/strongarm.toml``. They use (``sizing/rsp14t.toml``, ``sizing/strongarm.toml``), the committed device table and the extraction of that sizing's layout, in the runs named with each table: ``make predict``, ``pytest -s tests/test_equations.py`` and ``pytest -s tests/test_strongarm.py``, all run on 23 December 2026.

At the optimised sizing that the study accepted, ``make predict`` of 24 December 2026 gives these figures. The equations put the least read ratio at ff and 125 °C at 1.140, above the sizing's 1.119, and predict 118.6 mV of read SNM there, while sign-off measures 125.8 mV (123.9 mV at fs), so the equations are pessimistic on read SNM by about 7 mV at this sizing. They predict a write time of 814 ps (0 written) and 811 ps (1 written) at ss and -40 °C, against 509 and 507 ps from the equations' own test deck with ideal bitline sources and 530 and 528 ps from the sign-off bench, a factor of 1.6 that ``tests/test_equations.py`` lists as a miss. They find no flip up to 240 fC on QB with a stored 1 at ss and 125 °C, as ngspice does. The greatest write ratio from ``write_margin_mv`` jumps between about 230 and 300 mV of margin near its fold at ss and -40 °C, because a failed Newton solve counts as the lost state, and that case is a listed miss too.

Device model
------------

``make devices`` fits a compact model to the kit's devices at every corner and temperature (see the README). On the sweeps that it was fitted to, the drain current of the model differs from the kit's as follows (from the run of ``make devices``):

.. list-table::
   :header-rows: 1

   * - Device and corner
     - Strong inversion, worst and rms
     - Subthreshold, worst and rms
   * - nMOS, tt, 27 °C
     - 14.8%, 3.3%
     - 34.5%, 5.6%
   * - nMOS, ss, -40 °C
     - 16.2%, 3.9%
     - 27.6%, 5.3%
   * - pMOS, tt, 27 °C
     - 8.9%, 2.9%
     - 69.2%, 17.9%
   * - pMOS, ss, -40 °C
     - 8.2%, 3.0%
     - 66.9%, 14.7%

The drain current joins weak and strong inversion through the inversion charge of the EKV form, so moderate inversion, where N0 discharges S1 during a write, is fitted as closely as the two ends. The worst subthreshold errors lie near the current floor, where the kit's drain current is mostly junction leakage, and for the pMOS at negative gate drive with body bias, where the kit's drain leakage depends on the drain-to-bulk voltage and the model's does not. ``tests/test_devices.py`` holds one device outside the sweep (0.6/0.2 um at ss and -40 °C) to ngspice within 10% in strong inversion and a factor of 1.5 in subthreshold.

Tunnelling from a drain or a source into the gate is counted only where that terminal stands above the gate (in nMOS sense), and it flows into the gate's node. The gate tunnelling of a device that is on is added to the leakage separately. It is interpolated in 1/W and 1/L from the on-state gate current per um2 of 0.15, 0.3, 0.5 and 1 um wide devices at L = 0.13 and 1 um, and scaled as W x L past the widest and longest of them. These devices are swept both as schematic devices and as extracted devices (``pre_layout=0``), whose gate overlap is shorter, and the leakage of a cell built on an extracted netlist takes the extracted figures. ``tests/test_devices.py`` holds a 0.6/0.2 um device at ss and -40 °C to ngspice within a factor of 1.5 in both layouts, and ``tests/test_equations.py`` holds 0.3/0.13 and 0.5/0.25 um nMOS and 0.15/0.13 and 0.3/0.2 um pMOS at tt and 27 °C the same way.

The RSP-14T cell
----------------

The cell's node equations are built from the connection table: the channel current of every device into Q, QB, S0, S1 and the stack nodes a0, a3, a6 and a7, and a capacitance matrix. Each device adds its channel capacitance (split half to the drain and half to the source), the overlap on each side, and the junction of its drain and source (from the extracted diffusions, or from the kit's default of 0.34 um beside the gate). The wiring of each net pair comes from the extraction. An operating point is the node equations integrated to rest and then solved by Newton's method, after which each stack node is settled alone, because between two off devices it would take milliseconds to settle by integration.

.. list-table:: Predicted figures of the committed cell with its drawn wiring, at the worst point of each row (``make predict``)
   :header-rows: 1

   * - Row
     - Worst point
     - Predicted
     - Limit
   * - hold SNM
     - ff, 125 °C
     - 390 mV
     - at least 200 mV
   * - read SNM
     - ff, 125 °C
     - 150 mV
     - at least 120 mV
   * - write margin
     - sf, -40 °C
     - 375 mV
     - at least 250 mV
   * - write time
     - ss, -40 °C, writing a 1
     - 3577 ps
     - at most 300 ps
   * - critical charge of QB, stored 1
     - ss, 125 °C
     - 66.4 fC
     - more than 24 fC
   * - leakage
     - ff, 125 °C
     - 11.3 nA
     - at most 50 pA (stretch)

Write time at ss is 3076, 1977 and 1369 ps writing a 0 and 3577, 2245 and 1501 ps writing a 1, at -40, 27 and 125 °C. Writing a 1 is the slower direction at every temperature, as on the extracted cell. The three phases of the write at -40 °C, writing a 0, are 1027 ps (QB charged through N4 until S1 has fallen by a tenth of VDD), 1083 ps (S1 falling to VDD less the pMOS threshold) and 966 ps (QB pulled up to 90%), and S0 undershoots to -220 mV. Writing a 1, S1 undershoots to -356 mV.

The equations' sensitivity of write time to 1 fF more on one storage node, at ss and -40 °C, matches the pattern of the plan: S1 costs most when a 0 is written, S0 and Q when a 1 is written, and the node that floats costs nothing.

.. list-table:: Write-time cost of 1 fF more on one node, ss and -40 °C, ps per fF (``make predict``)
   :header-rows: 1

   * - Written
     - Q
     - QB
     - S0
     - S1
   * - 0
     - 10.2
     - 143.6
     - -2.3
     - 252.7
   * - 1
     - 158.0
     - 9.3
     - 228.4
     - -6.7

The least read ratio that keeps read SNM at 120 mV at its tightest point (ff, 125 °C) is 1.09, against 1.67 in the committed sizing. The greatest write ratio that keeps the write margin at 250 mV at its tightest point (sf, -40 °C) is 1.93, against 0.25.

Each kind of prediction against ngspice
---------------------------------------

.. list-table:: From ``pytest -s tests/test_equations.py``
   :header-rows: 1

   * - Figure
     - Point and netlist
     - Equations
     - ngspice
     - Ratio
   * - hold SNM
     - tt, 27 °C, schematic halves
     - 463.6 mV
     - 465.1 mV
     - 1.00
   * - read SNM
     - tt, 27 °C, schematic halves
     - 222.8 mV
     - 223.9 mV
     - 1.00
   * - write margin
     - tt, 27 °C, schematic, BL swept down
     - 475.4 mV
     - 446 mV
     - 1.07
   * - write time, writing a 0
     - ss, -40 °C, extracted
     - 3076 ps
     - 2500 ps
     - 1.23
   * - write time, writing a 1
     - ss, -40 °C, extracted
     - 3577 ps
     - 2982 ps
     - 1.20
   * - critical charge of QB, drawn wiring
     - ss, 125 °C, extracted
     - 66.4 fC
     - 57.7 fC
     - 1.15
   * - critical charge of QB, its wiring removed
     - ss, 125 °C, extracted
     - 48.6 fC
     - 41.4 fC
     - 1.18
   * - Q struck, Q's excursion
     - tt, 27 °C, extracted, 24 fC
     - 1206 mV
     - 1395 mV
     - 0.86
   * - Q struck, QB's excursion
     - tt, 27 °C, extracted, 24 fC
     - 29.7 mV
     - 32.9 mV
     - 0.90
   * - S0 struck, S0's excursion
     - tt, 27 °C, extracted, 24 fC
     - 117.4 mV
     - 131.2 mV
     - 0.89
   * - S0 struck, Q's excursion
     - tt, 27 °C, extracted, 24 fC
     - 2.28 mV
     - 2.35 mV
     - 0.97
   * - S1 struck, S1's excursion
     - tt, 27 °C, extracted, 24 fC
     - 1871 mV
     - 1870 mV
     - 1.00
   * - S1 struck, QB's excursion
     - tt, 27 °C, extracted, 24 fC
     - 3.78 mV
     - 2.20 mV
     - 1.72 (outside 1.5, a listed miss)
   * - leakage
     - ss, -40 °C, schematic
     - 5.07 pA
     - 5.03 pA
     - 1.01
   * - leakage
     - tt, 27 °C, schematic
     - 61.5 pA
     - 57.4 pA
     - 1.07
   * - leakage
     - ff, 125 °C, schematic
     - 11.3 nA
     - 10.1 nA
     - 1.12
   * - leakage
     - sf, -40 °C, extracted
     - 11.3 pA
     - 11.0 pA
     - 1.03
   * - gate current of an on 0.15/0.13 um pMOS
     - sf, -40 °C, extracted
     - 0.659 pA
     - 0.659 pA
     - 1.00
   * - gate current of an on 0.5/0.13 um nMOS
     - sf, -40 °C, extracted
     - 3.82 pA
     - 3.82 pA
     - 1.00
   * - gate current of an on 0.5/0.25 um nMOS
     - tt, 27 °C, schematic
     - 50.3 pA
     - 59.7 pA
     - 0.84

The node capacitance of QB without wiring (3.737 fF at tt and 27 °C) is held to a hand sum of the seven devices on the node, and the wiring of each storage node to the merged extraction. Ratios are held to hand calculations. The write time is predicted slow by about a fifth in both directions, the critical charge of QB high by about a sixth, and the leakage high by up to a seventh, at the points that were run. The gate current of an on device at a swept size matches ngspice to the four digits that the table keeps, and at the sizes between the swept lengths that were run (0.6/0.2, 0.5/0.25 and 0.3/0.2 um) it lies within a sixth.

Gate tunnelling of the on devices makes up most of the leakage at -40 °C, and a quarter to three quarters of it at 27 °C. The kit's gate-to-channel tunnelling per um2 at L = 0.13 um falls steeply under 1 um of width, so the table carries the on-state gate current of narrow devices, and the extracted devices (``pre_layout=0``) draw less than schematic devices because their gate overlap is shorter. At sf and -40 °C an on 0.15/0.13 um pMOS draws 0.953 pA as a schematic device and 0.659 pA as an extracted device, where W x L times the figure of the 1 um wide device gave 2.77 pA. The 0.5/0.13 um nMOS draws 3.90 and 3.82 pA, where W x L gave 4.77 pA.

The leakage on the extracted cell at the 15 points was run on 23 December 2026 with ``python -m sizer.benches run leakage --corner C --temp T`` on ``build/extracted/rsp14t.spice``, two runs at once with one ngspice thread each. Each ratio is ``equations.leakage`` on the same extracted cell over the ngspice figure. The middle column takes the gate current of an on device as W x L times the figure of the 1 um wide device, as the equations did before the table carried narrow devices. Every point now lies within a factor of 1.5, from 1.03 to 1.14.

.. list-table:: Leakage on the extracted cell, equations with the earlier and the current gate current, over ngspice
   :header-rows: 1

   * - Corner
     - Temperature
     - ngspice
     - Equations, W x L gate current
     - Equations, narrow-device gate current
   * - tt
     - -40 °C
     - 17.82 pA
     - 26.96 pA (1.51)
     - 18.3 pA (1.03)
   * - tt
     - 27 °C
     - 54.91 pA
     - 72.75 pA (1.32)
     - 59.78 pA (1.09)
   * - tt
     - 125 °C
     - 1947 pA
     - 2234 pA (1.15)
     - 2214 pA (1.14)
   * - ss
     - -40 °C
     - 4.677 pA
     - 7.117 pA (1.52)
     - 4.811 pA (1.03)
   * - ss
     - 27 °C
     - 8.359 pA
     - 12.17 pA (1.46)
     - 8.74 pA (1.05)
   * - ss
     - 125 °C
     - 235 pA
     - 263.8 pA (1.12)
     - 258.5 pA (1.10)
   * - ff
     - -40 °C
     - 69.89 pA
     - 105.5 pA (1.51)
     - 72.39 pA (1.04)
   * - ff
     - 27 °C
     - 336.8 pA
     - 421.2 pA (1.25)
     - 371.1 pA (1.10)
   * - ff
     - 125 °C
     - 10070 pA
     - 11377 pA (1.13)
     - 11299 pA (1.12)
   * - sf
     - -40 °C
     - 10.96 pA
     - 21.67 pA (1.98)
     - 11.32 pA (1.03)
   * - sf
     - 27 °C
     - 29.43 pA
     - 46.08 pA (1.57)
     - 30.79 pA (1.05)
   * - sf
     - 125 °C
     - 1142 pA
     - 1256 pA (1.10)
     - 1233 pA (1.08)
   * - fs
     - -40 °C
     - 33.19 pA
     - 45.21 pA (1.36)
     - 34.12 pA (1.03)
   * - fs
     - 27 °C
     - 123.8 pA
     - 153.6 pA (1.24)
     - 136.7 pA (1.10)
   * - fs
     - 125 °C
     - 3934 pA
     - 4528 pA (1.15)
     - 4501 pA (1.14)

The StrongARM comparator
------------------------

``sizer/strongarm.py`` holds the comparator's equations and writes its first cut (``python -m sizer.strongarm --write sizing/strongarm.toml``). The input-referred offset sums in quadrature the Pelgrom shares of the input pair, of the latch nMOS and of the latch pMOS, each referred to the input, and the mismatched charge of the latch resets. The latch nMOS share is referred through the pair's gm/I at the onset of regeneration times a constant swing, which the deck ``tests/cases/strongarm/latch_gain.sp`` measures. The decision time is the reset-to-regeneration time of the pair's drains and the latch nodes under the tail current, then the latch time constant C/gm times the log of the swing over the initial imbalance, then the output inverter into 5 fF.

.. list-table:: The committed sizing (``pytest -s tests/test_strongarm.py``, 23 December 2026)
   :header-rows: 1

   * - Figure
     - Point
     - Equations
     - ngspice
     - Limit
   * - offset sigma
     - tt, 27 °C, 40 samples
     - 13.11 mV
     - 7.11 mV
     - at most 8 mV (stretch)
   * - offset sigma, worst
     - ff, 125 °C
     - 16.08 mV
     - not run in the tests
     - at most 8 mV (stretch)
   * - decision time
     - tt, 27 °C
     - 122.1 ps
     - 101.4 ps
     - at most 150 ps (stretch)
   * - decision time, worst
     - ss, 125 °C
     - 159.9 ps
     - 134.3 ps
     - at most 150 ps (stretch)
   * - latch gain
     - tt, 27 °C
     - 0.624
     - 1.326
     -
   * - latch gain
     - ff, 125 °C
     - 0.505
     - 1.035
     -

The ngspice column comes from the decks under ``tests/cases/strongarm/``, which drive the inputs from ideal sources. The sign-off benches, with floating 20 fF bitlines, give 141.7 ps at ss and 125 °C and 7.39 mV at ff and 125 °C (*StrongARM comparator*). The equations read the decision time 1.05 to 1.21 times slow and the offset 1.8 to 2.2 times high on this sizing. The offset error comes from the latch gain rule, gm/I of the pair at the onset times a constant swing of 0.113 V, which was read at the first cut (0.886 against 0.965 there). The sizing has twice the tail and a smaller pair, so gm/I at the onset falls from 8.5 to 5.5 per volt, while the gain in ngspice rises from 0.965 to 1.326. The latch nMOS share is therefore referred to the input about twice too high. The three gain cases and the 40-sample offset case of ``tests/test_strongarm.py`` are listed misses, as is the equations' verdict that not all 40 mismatch samples decide right at tt and 125 °C (0.977 against 0.99). The first cut of the plan is still held to its measured shares within a factor of 2. The pair-only law is held to hand calculations at 0.15/0.13 um and 4/4 um, and the area term changes the 0.15/0.13 um pair's share from 30.4 mV to 50.7 mV, so dropping it is visible there.

The offset law against a static pair
------------------------------------

The pair terms of the offset law are held to Monte Carlo of a static pair, which carries the kit's mismatch and nothing else, so the test judges the law alone. The pair is two diode-connected ``sg13_lv_nmos`` fed the same DC current, with sources and bulks at ground, and the difference of their gate-source voltages is the pair's input offset. The deck ``tests/cases/strongarm/static_pair.sp`` runs one operating point a sample with ``mos_tt_mismatch`` at 27 °C, and the test runs 40 samples (seeds 1 to 40) at 0.15/0.13 um and at 4/4 um, two workers at a time. The two sizes lie far either side of 1 um2, where the law with and without its area term would give nearly the same figure.

Both pairs run at the comparator's current density, the current per square (I L / W) of its input pair at the onset of regeneration at tt and 27 °C in the committed sizing. That is 8.416 uA per square, or 9.711 uA in the small pair and 8.416 uA in the large one. The gate then sits at 0.667 V in the small pair and 0.425 V in the large one in ngspice. The comparator's own pair has only 0.229 V from drain to source at the onset, and so stands at a higher gate-source voltage (0.813 V) than a diode-connected pair at the same current per square.

``static_pair_mv`` gives the law's sigma for the pair: the threshold-area term, the length term and the current-factor term of ``device_pair_mv``, the function that the comparator's prediction uses, with I/gm taken from the device table at the pair's diode-connected bias. The test holds it within 30% of the 40-sample sigma (ddof = 1) at both sizes.

.. list-table:: Static pair at 8.416 uA per square, tt and 27 °C (``.venv/bin/python -m pytest -q -s tests/test_offset_law.py``, 23 December 2026)
   :header-rows: 1

   * - Pair
     - Monte Carlo sigma
     - Law
     - Area, length, current terms
     - Law over Monte Carlo
     - Law without the area term
   * - 0.15/0.13 um
     - 38.32 mV
     - 42.12 mV
     - 40.59, 3.51, 10.68 mV
     - 1.10
     - 11.24 mV
   * - 4/4 um
     - 1.35 mV
     - 1.46 mV
     - 1.42, 0.00, 0.36 mV
     - 1.08
     - 0.36 mV

The planted fault ``offset_law_no_area`` drops the area term, and the test then fails at both sizes.

The length term follows the device's threshold roll-off with length. ``length_shift_mv`` finds the diode-connected bias at which the device has the given I/gm, lengthens the device by the kit's length deviation of 2 nm at the same current per square, and takes the change of gate-source voltage from the fitted table. Holding the current per square keeps the change of squares out of this term, because the current-factor term already counts it. At 0.15/0.13 um the table gives 2.48 mV for 2 nm against 2.24 mV from the deck ``tests/cases/strongarm/length_shift.sp``, 10.7% high, so ``test_length_shift_against_ngspice`` is a listed miss at its 10% (at the first cut's 3.138 uA per square it gave 2.60 against 2.56 mV). At 4/4 um it gives 0 against 0.010 mV, because the table scales past its longest swept length of 1 um as squares. A constant 1 mV per nm, or 2.83 mV for a pair of any size, would alone be about twice the Monte Carlo sigma of the 4/4 um pair. Inside the comparator every device is taken diode-connected at its own I/gm, so the equations do not see the low drain voltage of the input pair at the onset.

Limits of the equations
-----------------------

- The equations compute the critical charge of the two candidates, QB with a stored 1 and Q with a stored 0, and report the lesser, with which of the two it is, beside the ``qcrit`` bench (``qcrit.critical_charge_fc`` and ``qcrit.weakest_is_qb_stored_1`` in ``make predictions``). They do not compute the critical charge of the other six node-states, which the critical charge study and the ``weakest_candidates`` row cover in ngspice. On the first floorplan both the equations and the bench put Q with a stored 0 below QB with a stored 1 at all nine points (64.6 against 66.4 fC predicted by ``make predict``, 56.5 against 57.9 fC from the ``qcrit`` bench, at ss and 125 °C, both in the ``make predictions`` run after the ``signoff run`` of 23 December 2026 in *Strike benches*).
- The write and strike transients drive the bitlines from ideal sources and leave out the wire resistance of the extraction.
- The strike rows under mismatch (``strike_mc``) are predicted for nominal devices only.
- The comparator's ``decides`` assumes a clock phase of 500 ps, which the specification does not give.
- The latch swing constant of the comparator was set from the gain that ``latch_gain.sp`` measures at the committed sizing at tt and 27 °C, so the offset at that point is not an independent check of the model. With the current device table the equations give 0.92 times the measured gain there and 1.06 times at ff and 125 °C.
