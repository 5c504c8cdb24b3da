Layout of the RSP-14T cell
==========================

The committed cell is the second floorplan, 6.99 x 10.575 um (73.9 um2) at the committed sizing. It stacks an nMOS row and two pMOS rows between a VSS rail on its bottom edge and a VDD rail on its top edge, and it tiles into an array by mirroring. Every separation limit holds, and the cell, its four other sizings and its 2 x 2 tile are clean in DRC, LVS and extraction. Its wiring adds 19% to the write time, at ratios of 1.192 (0 written) and 1.190 (1 written) to the same extracted devices without wiring, within the allowance of 1.25 (``make wiring`` of 23 December 2026 on the accepted sizing).

Floorplan
---------

The rows are listed from the bottom edge up. Each chain is written as its diffusions and gates in order, left to right.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - VSS rail
     - Metal1, 0.30 um tall, on the bottom edge, so that the mirrored row below shares it.
   * - Word line
     - Metal3 across the whole width under the nMOS row. N5 and N4 take their gate pads down to it through a via stack beside each bitline.
   * - nMOS row
     - ``[BL N5 Q N2 VSS N3 S0]``, a gap of at least 1.5 um, then ``[S1 N0 VSS N1 QB N4 BLB]``. The gap keeps N0 from N2 and N5 and N3 from N1 and N4, and it widens when row B needs more room. A substrate tie stands in the gap.
   * - Channel
     - At least 1.5 um between nMOS and pMOS Activ, which holds every nMOS-to-pMOS separation limit. Three Metal1 levels cross it: the Q strap, the QB strap and the S0 jog.
   * - pMOS row B
     - ``[Q P4 a6]`` on N2's gate, ``[a0 P1 S0]`` and ``[S1 P5 a7]`` in the centre with S0 and S1 facing, and ``[a3 P2 QB]`` on N1's gate.
   * - pMOS row A
     - ``[VDD P0 a0]``, ``[a3 P3 VDD]`` on P1's gate, ``[VDD P6 a6]`` on P5's gate, and ``[a7 P7 VDD]``, with a well tie at each end.
   * - VDD rail
     - Metal1, 0.30 um tall, on the top edge.

N2 and P4 share one poly column (QB), and so do N1 and P2 (Q), P1 and P3 (S1), and P5 and P6 (S0). Each inverter column therefore has its drains straight above each other: Q is one Metal1 line from the nMOS row through P4's drain, and QB is its mirror at the right.

.. list-table:: Routing of the nets
   :header-rows: 1

   * - Net
     - Route
   * - Q
     - Metal1 line through the two Q drains, the lower strap in the channel to N3's pad and a pad on the N1/P2 column, and a jog above row B to P0's pad
   * - QB
     - the mirror: the upper strap to N0's pad and a pad on the N2/P4 column, and a jog to P7's pad
   * - S0
     - Metal2 up from N3's drain, Metal1 under row B to P1's drain and P5's pad, poly on to P6
   * - S1
     - Metal2 from N0's drain to P5's drain, Metal1 over row B to a pad on the P1/P3 column
   * - a0, a7
     - Metal1 jogs between the rows
   * - a3, a6
     - a3 on Metal2 from P3 to P2, a6 on Metal3 from P6 to P4, where the two cross
   * - BL, BLB
     - Metal2 over the whole height, on the contacts at the two ends of the nMOS row
   * - WL
     - Metal3 over the whole width
   * - VDD, VSS
     - the two rails, with the row A sources, the well ties, the nMOS sources and the substrate tie on stubs

The levels of the channel and of the space between the pMOS rows come from the rule table. Each level is one pad height plus the Metal1 space above the one below, clear of the rows' contacts and, between the pMOS rows, of the gate ends by the poly space. P3 and P6 stand over the centre of row B, at least 1.5 um to the side of P2 and P4, and the generator refuses a sizing where they do not.

Tiling
------

The cell's abutment box is drawn on prBoundary (189/4) from the origin, and no shape leaves it. The rails lie inside the box along the top and bottom edges, so mirrored rows abut them into one rail of 0.60 um. The well runs to both side edges and the top edge, and merges with the mirrored neighbours' wells. Activ keeps half its space from every edge, and the well ties stand 0.24 um inside the well's side edges. BL and BLB end on the top and bottom edges, and WL on the two side edges, so a column and a row of cells join without any wire of their own.

The 2 x 2 tile ``rsp14t_tile`` places four copies as an array does and is signed off as its own cell. It matches its schematic of four instances (56 devices and 8 ports) and is clean in DRC, LVS and extraction (``signoff run signoff/rsp14t.toml --only drc,lvs,lef,pex,rebuilt`` of 24 December 2026).

The tile's two VSS rails, on its bottom and top edges, are joined inside it by a 0.4 um Metal4 strap over each column. The generator looks for a VSS Metal1 riser of the cell nearest its middle, here the substrate tie's riser in the nMOS gap, and puts a via stack (Via1 to Via3, with Metal2 and Metal3 pads of the least area) at the lowest place on it that keeps every via and pad clear of the cell's own vias and metal by their space rules, and of the cell's edges by the Metal2 space. In the committed cell that is x = 3.495 um, y = 1.300 um, where the Metal3 pad clears the word line by 0.2125 um. The strap runs from that stack to its mirror in the copy above, 1.155 to 19.995 um, so it stays inside the tile and tiles abut without a Metal4 rule between them. The tile's LEF therefore writes VSS as one pin of two ports, which ``make lef-joins`` holds to the layout, and the ``tile_read`` bench reads both rows with VSS tied at one port only. Metal4 over the middle of the tile is written as an obstruction.

Wiring allowance
----------------

The tables of this section are of the first sizing. They come from ``make wiring``, which runs the write-time bench at ss and -40 °C on the extracted cell and on the same netlist without the wiring capacitances of Q, QB, S0 and S1. Their figures are from ``make wiring`` on commit 9511b3e, 23 December 2026, with the first floorplan's from commit bc20ebb.

.. list-table:: Write time at ss and -40 °C
   :header-rows: 1

   * - Floorplan
     - Direction
     - Extracted (ps)
     - Wireless (ps)
     - Ratio
   * - first
     - 0 written (QB rises)
     - 2511.5
     - 867.2
     - 2.896
   * - first
     - 1 written (Q rises)
     - 2996.1
     - 883.9
     - 3.390
   * - second
     - 0 written (QB rises)
     - 1667.9
     - 898.7
     - 1.856
   * - second
     - 1 written (Q rises)
     - 1664.0
     - 849.7
     - 1.958

.. list-table:: Wiring of each storage node (fF, all capacitors on the net and its pieces)
   :header-rows: 1

   * - Node
     - First floorplan
     - Second floorplan
     - Largest couplings, second floorplan
   * - Q
     - 4.62
     - 2.05
     - QB 0.78, VSS 0.67, VDD 0.23
   * - QB
     - 5.94
     - 2.14
     - Q 0.78, VSS 0.54, VDD 0.27
   * - S0
     - 4.16
     - 1.04
     - QB 0.25, S1 0.22, VDD 0.19
   * - S1
     - 2.14
     - 1.00
     - VDD 0.25, S0 0.22, VSS 0.14

The pairs that move in opposite directions couple by 0.78 fF (Q and QB), 0.22 fF (S0 and S1), 0.04 fF (QB and S1) and 0.08 fF (Q and S0).

Removing the wiring of one node at a time from the extracted second floorplan shows which node exceeds the allowance (write-time bench at ss and -40 °C, 23 December 2026).

.. list-table:: Write time with one node's wiring removed (ps)
   :header-rows: 1

   * - Wiring removed
     - 0 written
     - 1 written
   * - none
     - 1668
     - 1664
   * - Q
     - 1464
     - 999
   * - QB
     - 1093
     - 1424
   * - S0
     - 1583
     - 1308
   * - S1
     - 1320
     - 1586
   * - all four
     - 899
     - 850

QB decides the write of a 0 (575 ps of its 769 ps of wiring cost) and Q the write of a 1 (665 of 814 ps), each with about 2.1 fF of which 0.78 fF couples them to each other. S1 and S0 come next with about 350 ps each in their own direction. The allowance is about 220 ps in each direction, so Q or QB alone exceeds it. Both straps cross most of the cell (Q from 0.93 um to 5.67 um, QB from 1.32 um to 6.06 um of 6.99 um), because N2 and N1, which hold the cross-coupling in the nMOS row, stand on opposite sides of the 1.5 um gap that the separation limits ask for between N0 and N2 and between N3 and N1. Separating the two straps by another 0.3 um (``make wiring`` on a trial copy of the generator with the QB strap raised, 23 December 2026) cut their coupling to 0.52 fF but the ratios only to 1.81 and 1.90, because most of each strap's wiring is to the substrate. The review of the plan measured at the wireless point 1345 ps for each fF between S1 and QB when a 0 is written and 1380 ps for each fF between Q and S0 when a 1 is written, so the right-angle crossings of the S0 and S1 risers over the straps (0.04 and 0.08 fF) cost 50 to 110 ps alone.

At the first sizing both directions were therefore listed misses, as the plan expected with the separation limits held. At the committed sizing both directions meet the allowance, at ratios of 1.192 and 1.190 (``make wiring`` of 23 December 2026 on the accepted sizing).

Write-time attempts
-------------------

The write-time row (at most 300 ps at ss) is the principal risk of this release. Each attempt at it is recorded here with its figures at ss. The extracted figures are the ``write_time`` bench of ``signoff run``, and the wireless figures are the same bench on the extracted netlist with the wiring capacitances of Q, QB, S0 and S1 removed (``sizer.parasitics.write_scaled_wiring``), run on commits c8bb37c and 9511b3e on 23 December 2026.

.. list-table:: Write time at ss (ps, 0 written / 1 written)
   :header-rows: 1

   * - Attempt
     - What changed
     - -40 °C
     - 27 °C
     - 125 °C
     - Wireless at -40 / 27 / 125 °C
     - Area (um2)
   * - baseline
     - first floorplan: five Metal2 tracks across the cell
     - 2512 / 2996
     - 1665 / 1929
     - 1181 / 1317
     - 867 / 884, 550 / 561, 384 / 389
     - 30.5
   * - 1
     - second floorplan: inverter columns, Q and QB straps in the channel, S0 and S1 crossed in the centre of row B, tileable
     - 1668 / 1664
     - 1044 / 1042
     - 703 / 709
     - 899 / 850, 559 / 532, 393 / 382
     - 35.3
   * - 2
     - sizing study on extracted trials (``make size``, trial 165 of 200): Q and QB pull-ups 2.12/0.13, S0 and S1 pull-ups 0.315/0.245, N1 and N2 2.63, N0 and N3 2.485, access 2.35 um, on the second floorplan
     - 530 / 528
     - 391 / 390
     - 301 / 300
     - 445 / 444, 330 / 330, 255 / 255
     - 73.9

The second floorplan cuts the worse write time at ss and -40 °C from 2996 ps to 1668 ps, and the two directions now differ by 4 ps. It is still 5.6 times the row. The wireless cell alone needs 899 ps, three times the row, so no floorplan at this sizing can meet it. The next attempt is the optimiser on extracted trials, which widens the devices and so moves both the write time and the wiring ratio.

The sizing study (*Sizing study*, *Sizing study results*) widens every device but the S0 and S1 pull-ups, which it keeps narrow and long. It cuts the worse write time at ss and -40 °C from 1668 ps to 530 ps, 1.8 times the row, and at 125 °C the cell writes within 1 ps of the row (300.7 ps). The figures of attempt 2 are the ``write_time`` bench of ``signoff run`` on the accepted sizing, and the wireless figures the same bench on its extracted netlist with the storage nodes' wiring removed, both on 23 December 2026. The wireless cell still needs 445 ps at ss and -40 °C, so no wiring can meet the row there at this sizing, and the best trial of the study's 200 was the one accepted. The wider devices carry more capacitance of their own, so the wiring now adds 19% to the write time, within the allowance of 25%. The price is area: the cell grows from 35.3 to 73.9 um2, about three times the 25 um2 stretch row, and its leakage at ff and 125 °C grows to 70 nA against the 50 pA stretch row.

Area
----

``signoff run`` reports 73.9 um2 for the second floorplan at the optimised sizing (6.99 x 10.575 um), the bounding box of the cell, against the 25 um2 stretch row. At the first sizing it was 35.3 um2, and the first floorplan's was 30.5 um2. The width is set by the nMOS row with its 1.5 um gap (6.99 um), and the height by the 1.5 um channel and the pad levels above and below it. The four other sizings measure 35.3 (least devices), 39.9 (wide devices), 38.8 (long devices) and 58.2 um2 (every size an odd multiple of 5 nm).

What limits a floorplan
-----------------------

The separation limits keep these Activ shapes at least 1.5 um apart: N0 from N2, N5 and P0 to P3, N2 from P0 to P3, N1 from P4 to P7, N3 from N1, N4 and P4 to P7, P2 from P3 and P4 from P6. The placement check measures between whole Activ polygons, so a device that shares a diffusion with another carries that device's distance too. Three consequences decide the layout:

- An nMOS row and a pMOS row that face each other must be 1.5 um apart wherever a separated pair faces across them. Every storage node has a drain or gate in both rows, so each node crosses that gap at least once.
- In the nMOS row, N0 and N3 must each stand 1.5 um from the two-device chains N2-N5 and N1-N4. A row that keeps N2 beside N1 (a short cross-coupling of Q and QB) puts N0 and N3 at its two ends, and so S1 and S0 at opposite edges. A row that puts S0 and S1 together in its centre, as the second floorplan does, puts N2 and N1 on opposite sides of the gap, and so Q and QB cross most of the cell.
- In the pMOS rows, the shared diffusions and the cross-coupled gates form a ring: P6, P7, P5, P1, P0, P3, P2, P4 and back to P6. The second floorplan breaks the ring at the split stacks (a3 and a6), which must stand 1.5 um apart anyway, and pays with two stack links of about 2.7 um each that cross each other.

Two trial floorplans drawn before the second one kept both rows with per-net Metal2 tracks in a channel (trial A, 45.3 um2, ratios 3.66 and 3.50) and aligned the gates into four poly columns with short Metal2 tracks (trial B, 35.6 um2, ratios 2.92 and 2.68). Neither was committed.

Open items
----------

- At the first sizing the wiring allowance was not met in either direction (1.86 and 1.96 against 1.25), with Q and QB deciding it. At the optimised sizing it is met (1.192 and 1.190), because the devices' own capacitance grew while the wires stayed about as long.
- The a3 link runs about 2.7 um on Metal2 at the first sizing. When a strike pulls Q down with a stored 1, P2 turns on and shares a3's charge into QB, which at the first sizing rose by 140 to 166 mV at tt, ss and ff and -40 and 27 °C, against 27 to 43 mV on the first floorplan. With a3's wiring removed from the extracted cell it rose by 34.7 mV at tt and 27 °C. The strike rows held, and the weakest critical charge was 47.1 fC at ss and 125 °C (56.5 fC on the first floorplan). At the optimised sizing no node-state flips up to 240 fC at any point (*Critical charge of every storage node*).
- BL and BLB run half a Metal2 space inside the side edges, so in an array BLB faces the next column's BLB (and BL the BL of the column before) at 0.31 um over the whole height. A shielding supply line on each side edge would cost about 0.4 um of width. This is not drawn, and the array pattern test is where it will show.
- The primitive sheet does not yet draw a chain with pads on both sides or a gate without a pad, which the second floorplan uses. The cell and its three other sizings carry those arrangements through DRC and LVS.
