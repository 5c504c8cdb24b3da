Cell benches
============

Four benches measure the static and write rows of the RSP-14T cell: ``snm``, ``write_trip``, ``write_time`` and ``leakage``. The strike benches (``strike``, ``strike_mc`` and the command bench ``qcrit``) follow the same rules and are described in *Strike benches*. Each is a plain ngspice deck under ``benches/`` with a title line, the cell instantiated as ``xdut``, every source fed from ``{vdd}`` and every figure printed as ``name = number``. ``signoff run signoff/rsp14t.toml`` runs them as its ``[[bench]]`` entries on the extracted cell (``parasitics = "rc"``) at every corner and temperature of the locked rows, and supplies the models, the temperature and the cell itself.

You can run a bench alone with ``python -m sizer.benches run NAME --corner ss --temp -40``. It writes the deck into ``build/benches/NAME/`` with the corner's library line, the extracted cell copied as ``rsp14t.spice``, the temperature and a copy of the kit's ``.spiceinit`` that ends in ``set num_threads=1``, runs ngspice there and prints the figures. ``--cell build/netlist/rsp14t.spice`` runs it on the schematic instead. ``python -m sizer.benches write NAME`` only writes the folder, so that you can run ``ngspice -b deck.sp`` in it yourself.

Stored state
------------

The cell's operating point without a state is its metastable point, so every bench sets the stored 1 (Q = S1 = VDD, QB = S0 = 0): ``.ic`` without ``uic`` in the write-time transient, and ``.nodeset`` in the operating points and DC sweeps. Before its stimulus, each bench checks with WL low that Q - QB is at least 0.9 VDD (QB - Q for the instance that stores a 0) and prints ``q_minus_qb_v``. When the check fails, the bench prints ``state lost`` and no figure, so its row fails instead of reading the metastable point.

``tests/test_benches.py`` removes the ``.ic`` and ``.nodeset`` lines from a copy of each template and runs it on the extracted cell at tt and 27 °C. All six benches, the strike benches included, then print no figure. At ss and 125 °C the write-time bench without its ``.ic`` still printed a figure, because the operating point landed on the intended state of both instances. The state check cannot tell such a lucky state from a set one, and the case stays in the tests as an expected failure.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Bench
     - Stimulus
     - Figures
     - Second method
   * - ``snm``
     - Three instances. ``xdut`` holds the state. In ``xdut_qs``, Q and S1 are forced together to a swept voltage and QB is read. In ``xdut_qbs``, QB and S0 are forced together and Q is read. The halves are swept from 0 to VDD in 2 mV steps with WL low (hold), then with WL high and both bitlines at VDD (read).
     - ``hold_snm_mv``, ``read_snm_mv`` and the two lobes of each, from the post script
     - DC noise sources in series with the twelve storage-node gates of the closed cell, swept until it flips (Seevinck), within 25 mV
   * - ``write_trip``
     - WL raised after the state check, BLB at VDD, BL swept down from VDD in 0.5 mV steps.
     - ``write_margin_mv``, the BL voltage at which Q falls through QB
     - a slow transient ramp of BL, within 10 mV
   * - ``write_time``
     - Two instances, ``xdut`` storing a 1 and written a 0, ``xdut_w1`` storing a 0 and written a 1. Each bitline carries 20 fF and is driven by an inverter of kit devices (nMOS 2/0.13 um, pMOS 4/0.13 um) with a fixed input, so the bitlines are settled before WL rises at 100 ps with a 20 ps edge. Run for 12 ns.
     - ``write_0_ps``, ``write_1_ps`` and ``write_time_ps`` (the worse) by ``.meas``, the same three by numpy from the raw file, and ``write_time_difference_ps``
     - the numpy crossings in the post script, within 1 ps at every point
   * - ``leakage``
     - Operating point in hold, WL low, both bitlines at VDD.
     - ``leakage_pa``, with ``supply_pa`` and ``bitline_pa``
     - the sum of the devices' terminal currents on VDD, BL and BLB in the same run, within 5%

The post scripts run as ``.venv/bin/python -m sizer.benches post NAME`` in the run's folder. The ``snm`` script takes the largest square of each pair of halves with ``sizer/measure.py``, the function that the sizing equations use. The ``write_time`` script reads the raw file with spicelib and times the crossings with ``sizer.measure.crossing``, each inside a window that opens at WL's 50% crossing. A row of the project's own configuration, ``write_time_twice``, holds the largest difference between the two methods (either direction, or the worse) to 1 ps at all fifteen corner and temperature points, so sign-off judges the agreement wherever the bench runs. A figure that is not a finite number, read from ``run.log`` or computed by a post script, stops the post script with exit 1 before it prints anything, so that a NaN cannot pass as the clean figure through ``max()``.

The bench writes a 1 more slowly than a 0 at every point, by 7% at ff and 125 °C to 19% at ss and -40 °C, because QB carries more wiring than Q and WL couples only into QB and S0. The worse of the two is the row's figure.

Figures
-------

The figures below are from ``signoff run signoff/rsp14t.toml`` on the committed sizing and the first floorplan, 23 December 2026 (extracted cell, RC).

.. list-table:: Hold SNM, mV (row: at least 200)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 491.7
     - 465.2
     - 422.2
   * - ss
     - 513.5
     - 489.8
     - 449.7
   * - ff
     - 467.2
     - 440.2
     - 396.3
   * - sf
     - 506.2
     - 483.0
     - 442.6
   * - fs
     - 468.5
     - 441.4
     - 398.1

.. list-table:: Read SNM, mV (row: at least 120)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 246.7
     - 223.4
     - 181.3
   * - ss
     - 267.2
     - 248.5
     - 212.0
   * - ff
     - 224.5
     - 197.7
     - 151.9
   * - sf
     - 269.5
     - 248.8
     - 210.5
   * - fs
     - 222.9
     - 197.4
     - 152.2

.. list-table:: Write margin, mV (row: at least 250)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 414.3
     - 446.8
     - 487.3
   * - ss
     - 395.3
     - 425.3
     - 463.3
   * - ff
     - 438.8
     - 469.8
     - 513.3
   * - sf
     - 371.3
     - 400.8
     - 437.3
   * - fs
     - 462.3
     - 494.8
     - 537.8

.. list-table:: Write time, ps, a 0 written / a 1 written (row: at most 300, at ss)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - ss
     - 2512 / 2996
     - 1665 / 1929
     - 1181 / 1317
   * - tt
     - 1199 / 1374
     - 937 / 1050
     - 784 / 853
   * - ff
     - 700 / 777
     - 609 / 666
     - 564 / 604
   * - sf
     - 2015 / 2281
     - 1292 / 1445
     - 926 / 1016
   * - fs
     - 892 / 1011
     - 776 / 858
     - 710 / 761

.. list-table:: Leakage, pA (stretch row: at most 50)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 17.8
     - 54.9
     - 1947
   * - ss
     - 4.7
     - 8.4
     - 235.0
   * - ff
     - 69.9
     - 336.8
     - 10070
   * - sf
     - 11.0
     - 29.4
     - 1142
   * - fs
     - 33.2
     - 123.8
     - 3934

Hold SNM, read SNM and write margin are met at every point, with read SNM tightest at ff and 125 °C (151.9 mV) and write margin at sf and -40 °C (371.3 mV). The write-time row is missed at all three ss temperatures by four to ten times, and stays on ``signoff/pending`` with these figures. The wiring of the first floorplan sets the write (see the design review, case R11). The leakage stretch row is missed at nine of the fifteen points. ``write_time_twice`` is met everywhere, with a largest difference of 0.005 ps.

On the second floorplan (``signoff run signoff/rsp14t.toml`` of 23 December 2026 on commit 9511b3e's generator) the same rows hold: hold SNM 397.7 mV, read SNM 153.4 mV and write margin 371.3 mV at their worst points (ff and 125 °C, ff and 125 °C, sf and -40 °C). The write time at ss is 1668, 1044 and 709 ps at -40, 27 and 125 °C, against 2996, 1929 and 1317 ps on the first floorplan, and stays on ``signoff/pending``. *Layout of the RSP-14T cell* gives both directions and the wireless figures.

At the optimised sizing of the sizing study (``signoff run signoff/rsp14t.toml`` of 23 December 2026 on the accepted sizing) the margin rows still hold, with less room on read SNM: hold SNM 405.9 mV at ff and 125 °C, read SNM 123.9 mV at fs and 125 °C (125.8 mV at ff), and write margin 422.8 mV at sf and -40 °C. The write time at ss is 530, 391 and 301 ps at -40, 27 and 125 °C, and stays on ``signoff/pending``. No strike flips the cell, and no node-state flips up to 240 fC in the ``qcrit`` bench at any of the nine points, so ``critical_charge_fc`` prints the bound with ``critical_charge_censored = 1``. The leakage stretch row is missed at 14 of the 15 points (70 nA at ff and 125 °C), because every device but the S0 and S1 pull-ups is about 2 um wide or more.

Predictions beside the benches
------------------------------

``make predictions`` sets each figure of the sizing equations beside the same figure of the last sign-off run. After the sign-off run above, all 70 measured figures agree within a factor of 2, and no point is listed as a miss in ``sizer/prediction_misses.toml``. The strike, Monte Carlo strike and comparator decision rows read ``pending``, and the comparator's offset and decision time ``no bench yet``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Points
     - Ratio predicted / ngspice
   * - hold SNM
     - 15
     - 0.984 (ff, 125 °C) to 0.999
   * - read SNM
     - 15
     - 0.989 to 1.004
   * - write margin
     - 15
     - 1.001 to 1.193 (tt, -40 °C)
   * - write time, a 0 written
     - 3 (ss)
     - 1.159 to 1.225 (-40 °C)
   * - write time, a 1 written, and the worse
     - 3 (ss)
     - 1.140 to 1.194 (-40 °C)
   * - leakage
     - 15
     - 1.027 (tt, -40 °C) to 1.144 (fs, 125 °C)
   * - area
     - 1
     - 1.000

The leakage ratios come from the ``make test`` run of 23 December 2026 that followed the narrow-device gate current of the device table. Before it, the leakage at sf and -40 °C stood at 1.977, because the gate current of the narrow on devices was taken from a 1 um wide device by area (``doc/equations.rst``). The other ratios did not move.

Second methods
--------------

Each kind of bench figure is set beside a second method at one point, in ``pytest -s tests/test_second_methods.py`` (extracted cell, tt and 27 °C unless stated, run on 23 December 2026). The decks of the second methods are under ``tests/cases/benches/``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second method
     - Bound
   * - hold SNM
     - 465.20 mV
     - 465.24 mV (Seevinck)
     - 25 mV
   * - read SNM
     - 223.35 mV
     - 230.73 mV (Seevinck)
     - 25 mV
   * - write margin
     - 446.82 mV
     - 446.70 mV (100 us ramp), 446.97 mV (1 ms ramp)
     - 10 mV
   * - leakage
     - 54.9101 pA
     - 54.9088 pA (device currents)
     - 5%
   * - leakage, ff and 125 °C
     - 10070.40 pA
     - 10070.34 pA (device currents)
     - 5%

The Seevinck deck uses a copy of the closed cell that ``sizer/seevinck.py`` rewrites with a source in series with each of the twelve gates on Q, QB, S0 and S1. All sources follow one noise voltage, with the polarity that pushes the stored 1 towards the flip, and the access gates on WL get none. The margin is the noise at which Q falls through QB, swept in 0.5 mV steps with WL low (hold) and with WL high and both bitlines at VDD (read). The read figure of the closed cell lies about 7 mV above the butterfly, because the tied halves force S0 up to the raised QB, while in the closed cell S0 has no access device and stays near 0 V. The noise polarity measures the flip from the stored 1 only, so it sees one lobe. The two lobes of the committed sizing differ by 0.02 mV.

The ramp deck checks the stored state with WL low, raises WL and ramps BL from VDD to 0 with BLB at VDD. The trip is BL at the time Q falls through QB. A fast ramp trips late, so the deck runs a 100 us and a 1 ms ramp and the test holds them within 1 mV of each other.

The leakage check inserts a probe of every device terminal on VDD, BL and BLB into a copy of the leakage deck, so that the sum comes from the same run. By Kirchhoff's law at the cell's ports the two are the same currents, so the check catches a wrong sign, unit or left-out source in the figure, not a model error. Leaving out the BLB probes at ff and 125 °C moves the sum 19% off. The kit's PSP devices swap drain and source inside the model when the drain lies on the source side, and then report the drain current as ``ise`` and the source current as ``ide``. Six pMOS of the extracted cell run that way in hold. ``sizer/device_currents.py`` therefore reads each device's swap flag ``sdint`` and channel type ``ctype`` with its currents, and ``test_device_reports_match_the_terminal_sources_forward_and_swapped`` holds the reading to real sources on every terminal of one device of each type, forward and swapped.

The write-time figures have their second method in the bench itself (see above). ``tests/test_benches.py`` also holds both methods to hand-computed crossings on a stand-in cell whose storage nodes follow piecewise-linear ramps (1290 ps and 1990 ps, in both orders), and the crossing function to edges just inside and just outside its window.

The agreement of ``.meas`` and numpy in ``write_time_twice`` shows that the crossing arithmetic is right, that each crossing is taken inside the window that opens at WL's 50% crossing with the right edge and sense, and that the worse of the two writes is the figure. Both methods read the same samples of one waveform, so the agreement says nothing about the accuracy of the waveform itself or about the time step. The time step is held by ``test_write_time_holds_with_a_tenfold_smaller_step`` in ``tests/test_second_methods.py``. It runs the bench as written (``tran 1p 12n``, a largest step of 1 ps) and a copy with ``tran 1p 12n 0 0.1p`` at ss and -40 °C on the extracted cell, and both write times must agree within 1 ps. ``test_step_check_catches_a_20p_step`` runs a copy with ``tran 20p 12n``, which must miss that bound. A tenfold tighter ``reltol`` (1e-4) is not used as the fine run, because ngspice then keeps the same 12014 time points as the bench and the step is not tested. The figures below were measured on 23 December 2026 with one ngspice thread per run. The run times include the post script and vary by about 10% with the load of the machine.

.. list-table:: Write time at ss and -40 °C against the largest time step
   :header-rows: 1

   * - Transient
     - Time points
     - A 0 written, ps
     - A 1 written, ps
     - Largest shift from the 0.1 ps run, ps
     - Run time, s
   * - ``tran 1p 12n`` (the bench)
     - 12014
     - 2511.52
     - 2996.09
     - 0.09
     - 5.1
   * - ``tran 1p 12n 0 0.1p``
     - 120011
     - 2511.61
     - 2996.17
     - (reference)
     - 49.6
   * - ``tran 20p 12n``
     - 614
     - 2510.05
     - 2994.23
     - 1.94
     - 0.4
   * - ``tran 1p 12n`` with ``reltol`` 1e-4
     - 12014
     - 2511.60
     - 2996.11
     - 0.06
     - 5.2

The state check of every bench is held at its limit by ``test_state_check_just_under_and_just_over_its_limit``, on a stand-in cell whose nodes sit 1.068 V and 1.092 V apart (0.89 and 0.91 VDD). That stand-in gives both instances of the write-time bench the same difference, so ``test_write_time_state_check_reads_each_instance`` uses a second stand-in that puts one instance at a time under the limit and the other over it. ``test_state_check_on_one_instance_is_caught`` runs it on copies of the bench whose check reads one instance only, and each copy misses the lost state of the other.

Tile read bench
---------------

The ``tile_read`` bench (``benches/tile_read.sp``) runs the extracted 2 x 2 tile as an array runs it, and ``signoff run`` holds it to the project's row ``tile_reads`` at every corner and temperature. The tile's VSS is tied to ground at its one VSS port, as its LEF allows, so a rail that the tile does not join to that port floats on the substrate.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Drawn as
   * - word lines
     - two inverters each of kit devices, the last 4/0.13 um nMOS and 8/0.13 um pMOS
   * - bitline writers
     - a tristate inverter on each bitline, 4/0.13 um nMOS and 8/0.13 um pMOS in each stack, enabled by WE
   * - precharge
     - one 2/0.13 um pMOS on each bitline, on for the first 400 ps of every 3 ns step
   * - loads
     - 20 fF on each bitline and 5 fF on each comparator output
   * - sense
     - one StrongARM comparator on each column (the committed schematic, INP on BL), clocked through two inverters

The steps are 3 ns long. Row 0 is written (1, 0) and row 1 (0, 1), with WE from 0.44 ns and the word line from 0.5 to 1.5 ns of the step. Row 0 is then read six times and row 1 six times. In a read the word line rises at 0.5 ns and the comparators' clock at 0.8 ns, 300 ps later, and the clock stays high for 800 ps. The run takes 42 ns with a 20 ps output step.

The post script (``python -m sizer.benches post tile_read``) reads the raw file. It takes each write from the bitlines as the written row's word line falls while WE is high, and each read from a rise of the clock with WE low and one word line high. It samples both comparator outputs 50 ps before the clock falls. A read returns 1 when OUTP is above half VDD and OUTN below it, 0 for the reverse, and nothing otherwise. The split is BL - BLB at the clock's rise, signed so that it is positive in the direction of the stored bit. A read is wrong when it returns the wrong bit or nothing, or when its split is under 50 mV, the split with which the comparator's ``decides`` row is held. The script prints ``reads``, ``wrong_reads`` (the row's figure), ``wrong_bits``, ``short_splits``, the wrong reads of each row, and ``least_split_mv`` with its row. A read before its row was written, two word lines high at a clock, a clock during a write, a write that leaves the bitlines less than half VDD apart, a clock that never falls and a missing or unreadable raw file stop it with exit 1. ``tests/test_tile_read.py`` holds it to drawn waveforms, with a case on each side of the half-VDD threshold and of the 50 mV split.

.. list-table:: Least split of the 24 reads, mV, with no wrong read (row ``tile_reads``: no wrong read)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 1131.4
     - 1126.6
     - 1115.4
   * - ss
     - 1124.7
     - 1115.8
     - 1100.6
   * - ff
     - 1128.5
     - 1123.6
     - 1117.8
   * - sf
     - 1135.7
     - 1130.6
     - 1122.0
   * - fs
     - 1126.4
     - 1120.5
     - 1105.9

The figures are from ``signoff sim signoff/rsp14t.toml tile_read`` of 24 December 2026 on the tile with its Metal4 straps. The read current of the cell discharges the low bitline by about 1.1 V in the 300 ps before the clock, so the comparators see far more than their 50 mV.

Without the straps the bottom rail, which carries the row-0 pull-down sources, reaches ground only through the ties and the substrate. Each read of row 0 lifts it, and the split of row 0 falls from about 240 mV at its first read to 2.2 mV at tt and 27 °C, 0.2 mV at ss and -40 °C and 6.7 mV at ff and 125 °C (hand runs of the deck on that tile's extraction, 24 December 2026). Every later read of row 0 is then wrong by its split (10, 10 and 8 of 24), while row 1 on the port's rail reads right. The nominal comparators still return the right bit from such splits, because they have no offset without mismatch, so the bench counts these reads by their split and not by the bit. The planted fault ``tile_vss_unstrapped_reads`` draws the tile without its straps, and ``signoff run signoff/rsp14t.toml --only faults`` of 24 December 2026 found 8 to 10 wrong reads at each of the 15 points, with least splits of 0.20 to 6.67 mV and no wrong bit.

Planted faults
--------------

``tests/faults/n4_wide.patch`` widens N4 from 2.35 to 2.6 um in ``sizing/rsp14t.toml``. Sign-off rebuilds the netlist and the layout of the copy, extracts it and reruns the read SNM row, which then reads 110.3 mV at fs and 125 °C (112.1 mV at ff), under its 120 mV row (``[[fault]] n4_wide``, ``fails = "spec:read_snm"``, signoff run of 24 December 2026). The committed sizing is unchanged. At the feasibility sizing the patch widened N4 from 0.3 to 0.45 um (108.3 mV at ff and 125 °C). A widening to 3.525 um was tried first at the optimised sizing: the snm bench then lost its stored state at fs and -40 °C and printed no figure there, so sign-off counted an error rather than a failed row, and the smaller widening was taken.

``tests/faults/write_time_wl_at_90.patch`` moves the numpy timing of the write-time post script from WL at 50% to WL at 90% of VDD. WL rises in 20 ps, so each numpy write time starts 8 ps later than the ``.meas`` time, and the project's row ``write_time_twice`` (at most 1 ps) fails (``[[fault]] write_time_wl_at_90``, ``fails = "spec:write_time_twice"``). The pending key of the write-time row names that row alone (``rsp14t:spec:write_time``), so a failing ``write_time_twice`` is not marked open. In a copy of the project, ``signoff run signoff/rsp14t.toml --only faults`` caught all six faults on 23 December 2026 (139 s on eight cores).
