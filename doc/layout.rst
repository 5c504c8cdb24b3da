Layout of the RSP-14T cell
==========================

The committed cell is still the first floorplan (9.37 x 3.26 um, 30.5 um2). Its fourteen devices sit in two rows of chains with the nMOS at both ends and the pMOS in the middle, and five Metal2 tracks (S1, S0, WL, QB and Q) run the width of the cell between the rows. It meets every separation limit and is clean in DRC, LVS and extraction, but its wiring sets the write time. It does not tile: BL and BLB are Metal1 pins at the two ends, WL is a track in the middle of the cell, and VDD does not reach the cell's edges.

This document gives the wiring allowance that a second floorplan must meet, what limits such a floorplan, and the two trial floorplans drawn so far. Neither trial is committed as the cell, because neither comes near the allowance.

Wiring allowance
----------------

``make wiring`` (README, section "Wiring check") runs the write-time bench at ss and -40 °C on the extracted cell and on the same netlist without the wiring capacitances of Q, QB, S0 and S1. The wiring may add at most a quarter to the wireless write time in either direction. The figures below are from ``make wiring`` on commit bc20ebb.

.. list-table:: First floorplan at ss and -40 °C
   :header-rows: 1

   * - Direction
     - Extracted (ps)
     - Wireless (ps)
     - Ratio
   * - 0 written (QB rises)
     - 2511.5
     - 867.2
     - 2.896
   * - 1 written (Q rises)
     - 2996.1
     - 883.9
     - 3.390

The same run gives the wiring of each node (all capacitors on the net and its pieces) and its largest couplings.

.. list-table:: Wiring of the first floorplan
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Largest couplings (fF)
   * - Q
     - 4.62
     - QB 2.37, VSS 1.22, VDD 0.39
   * - QB
     - 5.94
     - Q 2.37, WL 1.94, VSS 0.78
   * - S0
     - 4.16
     - WL 1.67, S1 1.11, VDD 0.42
   * - S1
     - 2.14
     - S0 1.11, VDD 0.44, VSS 0.26

Both directions are listed misses in ``sizer/wiring_misses.toml`` until a floorplan meets the allowance, so CI runs the check and prints them.

What limits a floorplan
-----------------------

The separation limits keep these Activ shapes at least 1.5 um apart: N0 from N2, N5 and P0 to P3, N2 from P0 to P3, N1 from P4 to P7, N3 from N1, N4 and P4 to P7, P2 from P3 and P4 from P6. The placement check measures between whole Activ polygons, so a device that shares a diffusion with another carries that device's distance too. Three consequences decide the layout:

- An nMOS row and a pMOS row that face each other must be 1.5 um apart wherever a separated pair faces across them. Every storage node has a drain or gate in both rows, so each node crosses that gap at least once.
- In the nMOS row, N0 and N3 must each stand 1.5 um from the two-device chains N2-N5 and N1-N4. A row of width near 6.5 um holds them only in the orders N2-N5, N1-N4, N0, N3 and its mirror, or with N0 and N3 as spacers between the two chains, where each single-device Activ supplies 1.08 um of the 1.5 um.
- In the pMOS row, the shared diffusions and the cross-coupled gates form a ring: P6, P7, P5, P1, P0, P3, P2, P4 and back to P6 (P6-P7 and P0-P3 share VDD, P7-P5 and P1-P0 share a stack node, P5-P1 and P2-P4 are cross-coupled, P3-P2 and P4-P6 are the split stacks joined by a3 and a6). Drawn along one row, one link of the ring must be long. Keeping P5 beside P1 (short S0 and S1) and P2 beside P4 (short Q and QB) leaves a3 or a6 to run most of the row, and keeping all four stack nodes short breaks either the S0/S1 pair or the Q/QB pair apart.

Trial floorplans
----------------

Both trials keep the nMOS in a row along the VSS edge and the pMOS in a row along the VDD edge, so that mirrored rows share their rails. BL and BLB are Metal3 lines across the cell and WL is a Metal2 line along the nMOS gate contacts. Metal3 and Via2 take their rules from the kit's Metal(n) and Via(n) rows.

Trial A placed the chains by a search of orders and drew every storage node on its own Metal2 track in a channel between the rows. The generator moved the rows against each other until no two stubs collided, which made the cell 10.18 x 4.45 um (45.3 um2). Its generator was not committed, and its figures come from a copy of the project on 23 December 2026. At ss it wrote in 2706/2905 ps (0 written/1 written) at -40 °C, 1673/1777 ps at 27 °C and 1116/1150 ps at 125 °C. The wireless figures at -40 °C were 739/830 ps, ratios 3.66 and 3.50. The wiring was Q 4.83, QB 4.38, S0 2.27 and S1 2.93 fF.

Trial B aligns the gates that share a net into four poly columns across the channel (P4 with N2 and P7 with N0 on QB, P2 with N1 and P0 with N3 on Q), joins each pair of drains by one vertical wire, runs QB in Metal1 along the nMOS gate contacts and Q, S1 and S0 on three short Metal2 tracks. It is 8.46 x 4.21 um (35.6 um2) and is kept on the branch ``floorplan-trial`` (commit 677578b) with the 2 x 2 tile. ``make wiring`` on a copy of that commit gave:

.. list-table:: Trial B at ss and -40 °C
   :header-rows: 1

   * - Direction
     - Extracted (ps)
     - Wireless (ps)
     - Ratio
   * - 0 written (QB rises)
     - 1916.7
     - 657.4
     - 2.916
   * - 1 written (Q rises)
     - 2135.3
     - 797.4
     - 2.678

Its wiring is Q 3.67, QB 2.73, S0 1.85 and S1 2.40 fF, with 0.95 fF between Q and QB and 0.85 fF between S0 and S1. The extracted write is about a quarter faster than the first floorplan's, but the wireless write is faster too, so the ratio hardly moves. Only extraction (with its layout-to-schematic match) was run on trial B. DRC, the placement check, the strike rows and the other benches were not run on it.

The ratio of the first floorplan and both trials shows that the allowance asks for well under 1 fF on S1 and QB together (about 250 and 140 ps for each fF at ss and -40 °C when a 0 is written), while each trial's vertical crossings and cross-coupling straps alone come to more than that. The next attempt therefore has to shorten the crossings themselves, for example by stacking the split pull-ups in a second pMOS row so that a3 and a6 become vertical, before tracks are tuned.

Open items
----------

- The second floorplan is not committed, so the cell does not yet tile, the 2 x 2 tile is not signed off, and the faults are not rebased onto a new generator.
- The plan has not been given to an independent reviewer.
- The write-time row stays pending with the first floorplan's figures.
