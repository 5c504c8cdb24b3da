Comparator sizing
=================

The StrongARM comparator reads a bitline pair near VDD, so its latch sets most of its offset and its 20 fF bitlines carry the charge that its input pair kicks back. Its sizing has to meet two stretch rows on the schematic, a decision time of at most 150 ps at all fifteen corner and temperature points and an offset sigma of at most 8 mV over 40 mismatch samples at tt, ss and ff, while the binding rows keep every decision right, with and without mismatch. Among sizings that meet both stretch rows you want the one with the least kickback, because a bitline that dips by half of VDD is a read-disturb hazard for the array.

The committed sizing is below. Its gate area is 12.06 um2, against 9.74 um2 for the first cut that it replaces.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Devices
     - Width (um)
     - Length (um)
     - First cut (um)
   * - ``TAIL``
     - 6.0
     - 0.13
     - 3.0/0.13
   * - ``PAIR_P``, ``PAIR_N``
     - 12.0
     - 0.13
     - 16.0/0.13
   * - ``LATCH_NP``, ``LATCH_NN``
     - 6.0
     - 0.26
     - unchanged
   * - ``LATCH_PP``, ``LATCH_PN``
     - 2.0
     - 0.13
     - 0.75/0.13
   * - ``RESET_XP``, ``RESET_XN``
     - 4.0
     - 0.39
     - 4.0/0.13
   * - ``RESET_DP``, ``RESET_DN``
     - 1.0
     - 0.39
     - 1.0/0.13
   * - ``INV_NP``, ``INV_NN``
     - 0.4
     - 0.13
     - 0.2/0.13
   * - ``INV_PP``, ``INV_PN``
     - 2.0
     - 0.13
     - unchanged

The file ``sizing/strongarm.toml`` is written by ``python -m sizer.strongarm --write sizing/strongarm.toml``, whose search grid in ``sizer/strongarm.py`` holds exactly this sizing. The grid's comment says where each size stops and which run stopped it. ``make comparator`` writes the schematic ``build/netlist/strongarm.spice`` from it.

Results
-------

These figures come from ``signoff sim signoff/strongarm.toml decision`` (15 points without mismatch and 40 samples at tt, ss and ff at each temperature) and ``signoff sim signoff/strongarm.toml offset`` (40 samples at tt, ss and ff at each temperature), run on 23 December 2026 on the committed schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 28

   * - Row or figure
     - Limit
     - Worst
     - Where
   * - decision time
     - at most 150 ps
     - 141.7 ps
     - ss 125 C (ss -40 C 136.2 ps, sf 125 C 116.5 ps)
   * - offset sigma
     - at most 8 mV
     - 7.39 mV
     - ff 125 C (the other eight points 6.56 to 6.84 mV)
   * - decisions right without mismatch
     - every point
     - 15 of 15
     -
   * - decisions right under mismatch
     - every sample
     - 360 of 360
     -
   * - kickback, deepest input dip
     - not a row
     - 536 mV (541 mV in a sample)
     - ff 125 C, 502 mV at best
   * - losing output, highest rise
     - below 600 mV for a right decision
     - 314 mV (456 mV in a sample)
     - ff 125 C, sample 24
   * - output left at the end of reset
     - below 120 mV for a right decision
     - 1.6 mV (4.5 mV in a sample)
     - ss 125 C, sample 31

The decision-time row is judged without mismatch. Under mismatch the slower order of one sample at ss 125 C (sample 25) took 151.5 ps, so the row would be missed if it were held under mismatch.

With the decision bench's check that the losing output never rises through half of VDD, the first cut decides wrongly at 125 C at tt, ff, sf and fs. Its losing output rises to 926 mV at ff 125 C, because the losing latch node dips to about 0.57 V before the 0.75 um latch pMOS restores it, and the strongly skewed output inverter follows it. The committed sizing stops that with a stronger latch pMOS and a stronger inverter nMOS.

What moves the figures
----------------------

The input pair's gate capacitance is close to the 20 fF of the bitline, so as the tail and the pair drains fall the floating inputs follow them down. That dip is the kickback, and it also starves the pair. A 24/0.13 um pair with every other device but the inverters scaled by 1.5 dipped the input by 714 mV and decided in 214 ps at ss -40 C, slower than the first cut. A smaller pair is faster and kicks less, but its own threshold mismatch enters the offset almost unattenuated. With one group of devices mismatched at a time (``mm_ok=0`` on the others, ff 125 C, 40 samples), the committed sizing gave 4.61 mV from the pair, 3.78 mV from the latch nMOS, 2.51 mV from the latch pMOS and 1.39 mV from the tail, resets and inverters. Pairs of 8 and 10 um gave 10.5 to 11.8 mV of offset sigma at ff 125 C with the short resets (candidates a1, a4, b1 and b2). With the committed resets, tail and inverters, a 10 um pair (candidate r4) gave 7.95 mV, 139.9 ps and 488 mV of kickback, which meets the offset row by only 0.05 mV.

Longer reset devices were the lever that eased both rows at once. Going from 0.13 to 0.39 um of reset length, with a 6 um tail and a 2 um latch pMOS, cut the offset sigma at ff 125 C from 8.71 to 6.65 mV and the decision time at ss from 151.2 to 145.5 ps (candidates d6 and g1). A likely cause is that their longer channels kick the latch nodes and the drains further above VDD as the clock rises, so the pair integrates the input for longer before the latch nMOS turn on, but the runs did not isolate it. The limit is the reset itself. At 0.45 um on the latch nodes an output was still at 117 mV of the 120 mV allowed at the end of reset in sample 31 at ss 125 C (candidate q2), and with both resets at 0.52 um the reset failed at 125 C without mismatch (candidate h1).

A wider tail buys speed for a little offset, 0.2 to 0.3 mV for each um between 6 and 7 um (candidates k2 and m1, m3 and m2). The latch pMOS and the inverter nMOS hold the losing output down. A latch pMOS of 0.2 um length, or a latch nMOS of 7/0.26 um beside a 1.5 um latch pMOS, let the losing output pass half of VDD at ff 125 C. Raising the inverter nMOS from 0.2 to 0.4 um cost 1.8 ps at ss 125 C (139.9 against 141.7 ps, candidates h2 and r2). At 0.3 um (candidate q1) the worst mismatch samples left the losing output at 498 mV and an output at 35 mV after reset, against 456 and 4.5 mV at 0.4 um.

The committed sizing is the 12 um pair. The 14 um pair (candidate o3) meets both rows with a little more offset margin, 7.28 mV at ff 125 C (its offset was run at ff only), but kicks the bitline by 576 mV. The 16 um pair (candidate m1) gave 6.93 mV and kicked by 610 mV, and one of its mismatch samples at ss 125 C left an output at 123 mV after reset, so it decided wrongly. A 13 um pair (candidate r3) gave 7.17 mV, 143.0 ps and 557 mV. Of the candidates with less kickback than 536 mV whose offset was run, a1, a4, b1 and b2 missed the offset row and r4 met it with no margin. The other such candidates were dropped on their decision figures or not carried to an offset run.

Equations against ngspice
-------------------------

The equations of ``sizer/strongarm.py`` steered the search, and ngspice judged it. For the committed sizing, ``python -m sizer.strongarm --sizing sizing/strongarm.toml`` printed these predictions on 23 December 2026, beside the sign-off runs above. The same command with the offset law's revised length term gives the same figures to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - Decision, equations (ps)
     - Decision, ngspice (ps)
     - Offset, equations (mV)
     - Offset, ngspice (mV)
   * - tt -40 C
     - 120.6
     - 110.4
     - 12.65
     - 6.71
   * - tt 27 C
     - 122.1
     - 110.3
     - 13.11
     - 6.58
   * - tt 125 C
     - 132.6
     - 113.9
     - 14.52
     - 6.84
   * - ss -40 C
     - 147.9
     - 136.2
     - 11.75
     - 6.65
   * - ss 27 C
     - 149.4
     - 137.5
     - 12.16
     - 6.57
   * - ss 125 C
     - 159.9
     - 141.7
     - 13.28
     - 6.56
   * - ff -40 C
     - 99.1
     - 89.4
     - 13.60
     - 6.68
   * - ff 27 C
     - 102.0
     - 89.9
     - 14.21
     - 6.66
   * - ff 125 C
     - 113.3
     - 93.9
     - 16.08
     - 7.39
   * - sf -40 C
     - 128.7
     - 114.1
     - not a row
     - not a row
   * - sf 27 C
     - 130.3
     - 113.6
     - not a row
     - not a row
   * - sf 125 C
     - 140.3
     - 116.5
     - not a row
     - not a row
   * - fs -40 C
     - 112.9
     - 107.0
     - not a row
     - not a row
   * - fs 27 C
     - 115.1
     - 108.1
     - not a row
     - not a row
   * - fs 125 C
     - 126.6
     - 112.9
     - not a row
     - not a row

The decision time is predicted within a factor of 1.05 to 1.21, always slow, with the largest error at 125 C. The offset sigma is predicted 1.77 to 2.18 times too high, and at five of the nine points by a factor of 2 or more. At ff 125 C the equations give 8.33 mV for the pair, 11.55 mV for the latch nMOS, 6.51 mV for the latch pMOS and 3.65 mV for the rest, against 4.61, 3.78, 2.51 and 1.39 mV from the runs with one group mismatched, so the latch terms are three times too large. Over the whole search the offset was over-predicted by 1.6 times at the first cut and by about 2 times at the smaller pairs. The equations also put every candidate over both targets, which is why the generator's note in the sizing file says that the sizing misses a target, and why the grid gives them no neighbours to pick from.

Candidates
----------

Every candidate below changes the first cut only in the sizes listed (width/length in um). Each ran on 23 December 2026 with a private copy of ``signoff/strongarm.toml`` whose schematic was the candidate's netlist from ``python -m sizer.netlist --comparator``. The decision time is the worst of ``signoff sim CONFIG decision --samples 0`` over the fifteen points where the decision was right, and the points that decided wrongly are named. The offset sigma is the worst of ``signoff sim CONFIG offset --corner C`` over the corners named. The kickback is the deepest input dip of the fifteen points. The mismatch column counts right decisions of ``signoff sim CONFIG decision`` with its 40 samples at tt, ss and ff. Candidate r2 is the committed sizing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 18 8 8

   * - Name
     - Sizes that differ
     - Gate area (um2)
     - Worst decision time
     - Worst offset sigma
     - Kickback (mV)
     - Right under mismatch
   * - a1
     - pair=8/0.13, latch_n=4/0.13, latch_p=1.5/0.13
     - 5.77
     - 148.3 ps at ss 125 C
     - 11.20 mV at ff 125 C (ff run)
     - 435
     - not run
   * - a2
     - pair=8/0.13, latch_n=6/0.13, latch_p=1.5/0.13
     - 6.29
     - 159.3 ps at ss -40 C
     - not run
     - 435
     - not run
   * - a3
     - pair=12/0.13, latch_n=6/0.13, latch_p=1.5/0.13
     - 7.33
     - 170.2 ps at ss -40 C
     - 8.73 mV at ff 125 C (ff run)
     - 542
     - not run
   * - a4
     - tail=4/0.13, pair=8/0.13, latch_n=4/0.13, latch_p=1/0.13
     - 5.77
     - 132.4 ps at ss -40 C
     - 11.80 mV at ff 125 C (ff run)
     - 434
     - not run
   * - a5
     - latch_n=6/0.13
     - 8.18
     - 183.5 ps at ss -40 C
     - not run
     - 618
     - not run
   * - a6
     - latch_n=4/0.13, latch_p=1.5/0.13
     - 7.85
     - 174.8 ps at ss -40 C
     - not run
     - 618
     - not run
   * - b1
     - tail=4.5/0.13, pair=10/0.13, latch_n=4/0.26, latch_p=1.5/0.13
     - 7.53
     - 146.6 ps at ss 125 C
     - 11.00 mV at ff 125 C (ff run)
     - 491
     - not run
   * - b2
     - tail=4.5/0.13, pair=10/0.13, latch_n=4/0.2, latch_p=1.5/0.13
     - 7.05
     - 138.3 ps at ss 125 C
     - 10.50 mV at ff 125 C (ff run)
     - 491
     - not run
   * - b3
     - tail=4.5/0.13, pair=10/0.13, latch_n=3/0.26, latch_p=1.5/0.13
     - 7.01
     - 148.6 ps at ss 125 C
     - not run
     - 491
     - not run
   * - b4
     - tail=6/0.13, pair=10/0.13, latch_n=4/0.26, latch_p=1.5/0.13
     - 7.72
     - 137.3 ps at ss 125 C
     - not run
     - 488
     - not run
   * - b5
     - tail=6/0.13, pair=10/0.13, latch_n=4/0.26, latch_p=1/0.13
     - 7.59
     - 133.9 ps at ss 125 C, wrong at ff 125
     - not run
     - 488
     - not run
   * - c0
     - first cut
     - 9.74
     - 182.4 ps at ss -40 C, wrong at ff 125 fs 125 sf 125 tt 125
     - 7.23 mV at ff 125 C (ff run)
     - 615
     - not run
   * - d1
     - tail=4.5/0.13, latch_p=1.5/0.13
     - 10.13
     - 161.2 ps at ss -40 C, wrong at ff 125
     - 7.94 mV at ff 125 C (ff run)
     - 614
     - not run
   * - d2
     - tail=4.5/0.13, pair=12/0.13, latch_p=1.5/0.13
     - 9.09
     - 149.7 ps at ss 125 C, wrong at ff 125
     - 9.21 mV at ff 125 C (ff run)
     - 538
     - not run
   * - d3
     - tail=4.5/0.13, latch_n=5/0.26, latch_p=1.5/0.13
     - 9.61
     - 157.3 ps at ss -40 C
     - 8.22 mV at ff 125 C (ff run)
     - 614
     - not run
   * - d4
     - tail=4.5/0.13, latch_n=8/0.2, latch_p=1.5/0.13
     - 10.21
     - 166.0 ps at ss -40 C, wrong at ff 125
     - not run
     - 614
     - not run
   * - d5
     - tail=4.5/0.13, latch_p=1.5/0.13, inverter_p=3/0.13
     - 10.39
     - 157.2 ps at ss -40 C, wrong at ff 125
     - not run
     - 614
     - not run
   * - d6
     - tail=6/0.13, latch_p=2/0.13
     - 10.45
     - 151.2 ps at ss -40 C
     - 8.71 mV at ff 125 C (ff run)
     - 612
     - not run
   * - e1
     - tail=4.5/0.13, pair=8/0.26, latch_p=1.5/0.13
     - 10.13
     - 162.5 ps at ss 125 C, wrong at ff 125 fs 125 sf 125 tt 125
     - not run
     - 553
     - not run
   * - e2
     - tail=4.5/0.13, pair=10/0.2, latch_p=1.5/0.13
     - 9.97
     - 155.5 ps at ss 125 C, wrong at ff 125 fs 125 sf 125 tt 125
     - not run
     - 561
     - not run
   * - e3
     - tail=4.5/0.13, pair=12/0.15, latch_p=1.5/0.13
     - 9.57
     - 151.7 ps at ss 125 C, wrong at ff 125
     - not run
     - 559
     - not run
   * - f1
     - tail=6/0.13, latch_p=3/0.26
     - 11.49
     - 163.8 ps at ss -40 C, wrong at ff 125 fs 125 sf 125 tt 125
     - not run
     - 611
     - not run
   * - f2
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.26
     - 11.75
     - 147.5 ps at ss -40 C
     - 7.28 mV at ff 125 C (ff run)
     - 612
     - not run
   * - f3
     - tail=6/0.13, latch_p=2/0.13, reset_drain=0.5/0.13
     - 10.32
     - 150.4 ps at ss -40 C, wrong at ff 125
     - not run
     - 612
     - not run
   * - g1
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.39
     - 13.05
     - 145.5 ps at ss 125 C
     - 6.65 mV at ff 125 C (ff run)
     - 612
     - not run
   * - g2
     - tail=6/0.13, latch_p=2/0.13, reset_drain=2/0.26, reset_latch=4/0.26
     - 12.27
     - 149.4 ps at ss -40 C
     - not run
     - 612
     - not run
   * - g3
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=6/0.26
     - 12.79
     - 148.7 ps at ss -40 C
     - not run
     - 612
     - not run
   * - g4
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.26
     - 10.71
     - 140.0 ps at ss 125 C
     - 8.29 mV at ff 125 C (ff run)
     - 536
     - not run
   * - g5
     - tail=5/0.13, latch_p=1.5/0.13, reset_drain=1/0.26, reset_latch=4/0.26
     - 11.49
     - 152.3 ps at ss -40 C
     - not run
     - 613
     - not run
   * - h1
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.52, reset_latch=4/0.52
     - 14.35
     - 143.4 ps at ss -40 C, wrong at fs 125 sf 125 ss 125 ss 27 tt 125
     - not run
     - 612
     - not run
   * - h2
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.39
     - 12.01
     - 139.9 ps at ss 125 C
     - 7.40 mV at ff 125 C (ff run)
     - 536
     - not run
   * - h3
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.52, reset_latch=4/0.52
     - 13.31
     - 135.1 ps at ss 27 C, wrong at fs 125 sf 125 ss 125 tt 125
     - not run
     - 536
     - not run
   * - i1
     - inverter_n=0.5/0.13
     - 9.82
     - 185.0 ps at ss -40 C, wrong at ff 125
     - not run
     - 615
     - not run
   * - i2
     - inverter_p=1/0.13
     - 9.48
     - 198.7 ps at ss 125 C
     - not run
     - 615
     - not run
   * - k1
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.26
     - 12.01
     - 148.0 ps at ss -40 C
     - 7.19 mV at ff 125 C (ff run)
     - 612
     - not run
   * - k2
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.79
     - 145.1 ps at ss 125 C
     - 6.74 mV at ff 125 C (ff run)
     - 612
     - not run
   * - k3
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.33, reset_latch=4/0.33
     - 12.45
     - 146.0 ps at ss -40 C
     - 6.90 mV at ff 125 C (ff run)
     - 612
     - not run
   * - k4
     - tail=6/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=6/0.39
     - 14.61
     - 149.1 ps at ss 125 C
     - not run
     - 612
     - not run
   * - m1
     - tail=7/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.92
     - 139.1 ps at ss -40 C
     - 6.93 mV at ff 125 C (tt, ff run)
     - 610
     - 359 of 360
   * - m2
     - tail=7/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 11.88
     - 134.2 ps at ss 125 C
     - 7.77 mV at ff 125 C (ff run)
     - 535
     - not run
   * - m3
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 11.75
     - 139.4 ps at ss 125 C
     - 7.53 mV at ff 125 C (ff run)
     - 536
     - 360 of 360
   * - m4
     - tail=7/0.13, latch_p=1.5/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.79
     - 136.3 ps at ss 125 C
     - 6.85 mV at ff 125 C (ff run)
     - 610
     - not run
   * - n1
     - latch_n=4/0.13
     - 7.66
     - 168.6 ps at ss -40 C
     - 8.68 mV at ff 125 C (ff run)
     - 618
     - not run
   * - n2
     - tail=7/0.13, pair=12/0.13, latch_n=7/0.26, latch_p=1.5/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.27
     - 132.5 ps at ss 125 C, wrong at ff 125
     - not run
     - 535
     - not run
   * - n3
     - tail=7/0.13, pair=12/0.13, latch_p=1.5/0.13, reset_drain=1/0.39, reset_latch=4/0.39
     - 12.01
     - 132.0 ps at ss 125 C
     - not run
     - 535
     - not run
   * - n4
     - tail=7/0.13, pair=10/0.13, latch_n=7/0.26, latch_p=1.5/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 11.75
     - 130.9 ps at ss 125 C, wrong at ff 125
     - not run
     - 487
     - not run
   * - o1
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.2, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.03
     - 141.4 ps at ss 125 C, wrong at ff 125
     - not run
     - 536
     - not run
   * - o2
     - tail=7/0.13, pair=12/0.13, latch_p=2.5/0.2, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.36
     - 139.1 ps at ss 125 C, wrong at ff 125
     - not run
     - 535
     - not run
   * - o3
     - tail=7/0.13, pair=14/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.39
     - 12.40
     - 136.3 ps at ss 125 C
     - 7.28 mV at ff 125 C (ff run)
     - 576
     - 360 of 360
   * - p1
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.39, inverter_n=0.3/0.13
     - 11.78
     - 140.4 ps at ss 125 C
     - 7.50 mV at ff 125 C (ff run)
     - 536
     - 360 of 360
   * - p2
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=4/0.33
     - 11.27
     - 139.6 ps at ss 125 C
     - not run
     - 536
     - not run
   * - p3
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.26, reset_latch=5/0.39
     - 12.53
     - 141.1 ps at ss 125 C
     - not run
     - 536
     - not run
   * - q1
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.39, inverter_n=0.3/0.13
     - 12.04
     - 140.9 ps at ss 125 C
     - 7.39 mV at ff 125 C (ff run)
     - 536
     - 360 of 360
   * - q2
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.45, inverter_n=0.3/0.13
     - 12.52
     - 140.7 ps at ss 125 C
     - 7.17 mV at ff 125 C (tt, ss, ff run)
     - 536
     - 360 of 360
   * - r1
     - reset_latch=2/0.13
     - 9.22
     - 183.8 ps at ss -40 C, wrong at ff 125 ff 27 fs 125 sf 125 tt 125
     - not run
     - 615
     - not run
   * - r2
     - tail=6/0.13, pair=12/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.39, inverter_n=0.4/0.13
     - 12.06
     - 141.7 ps at ss 125 C
     - 7.39 mV at ff 125 C (tt, ss, ff run)
     - 536
     - 360 of 360
   * - r3
     - tail=6/0.13, pair=13/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.39, inverter_n=0.4/0.13
     - 12.32
     - 143.0 ps at ss 125 C
     - 7.17 mV at ff 125 C (ff run)
     - 557
     - not run
   * - r4
     - tail=6/0.13, pair=10/0.13, latch_p=2/0.13, reset_drain=1/0.39, reset_latch=4/0.39, inverter_n=0.4/0.13
     - 11.54
     - 139.9 ps at ss 125 C
     - 7.95 mV at ff 125 C (ff run)
     - 488
     - not run
   * - s1
     - tail=4.5/0.13, pair=24/0.13, latch_n=9/0.26, latch_p=1.15/0.13, reset_drain=1.5/0.13, reset_latch=6/0.13
     - 14.33
     - 214.0 ps at ss -40 C, wrong at ff 125 fs 125 tt 125
     - not run
     - 714
     - not run
   * - s2
     - tail=6/0.13, pair=24/0.13, latch_n=9/0.26, latch_p=1.5/0.13, reset_drain=1.5/0.13, reset_latch=6/0.13
     - 14.61
     - 197.8 ps at ss -40 C, wrong at ff 125
     - not run
     - 713
     - not run
   * - s3
     - tail=4.5/0.13, latch_n=4.5/0.35, latch_p=1.5/0.13
     - 10.16
     - 170.1 ps at ss 125 C, wrong at ff 125
     - not run
     - 614
     - not run
   * - t1
     - tail=4.5/0.13
     - 9.93
     - 157.2 ps at ss -40 C, wrong at ff 125 fs 125 sf 125 tt 125
     - not run
     - 613
     - not run

Weak points
-----------

The decision time has 8.3 ps of margin at ss 125 C, and one mismatch sample there is slower than the limit. The offset sigma has 0.61 mV of margin at ff 125 C, less than the standard error of a 40-sample sigma (about 0.8 mV), so another set of seeds could land over the limit. The kickback of 536 mV is 13 % less than the first cut's 615 mV but still close to half of VDD, and only a smaller pair would cut it further, which the offset row does not allow with this topology. The offset prediction misses ngspice by more than a factor of 2 at five points, so the comparator's factor-2 prediction test would fail on this sizing where it compares those points. That test was not run here.
