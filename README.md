# fourteen-cell-sizer

fourteen-cell-sizer sizes the RSP-14T radiation-hardened SRAM bitcell and the StrongARM comparator that reads its bitlines, on the IHP SG13G2 process with its 1.2 V devices (`sg13_lv_nmos`, `sg13_lv_pmos`). One sizing file per block drives two views that are made apart: the schematic netlist and the layout. The layout is checked against the separation limits of the specification, and the installed `signoff` command runs DRC, LVS, extraction and the specification's rows on the extracted netlist.

A size is signed off only when `signoff run` ends with the line `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands on the pending list `signoff/pending`, which says what is still open and why.

## Setting up and running

You need the machine's tools on the `PATH`: `signoff`, `ngspice` (45), `magic`, `netgen`, KLayout and `make`, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff` is required, since it is the project's sign-off. Two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make` | writes the schematic netlist `build/netlist/rsp14t.spice` and the layout `build/gds/rsp14t.gds` from `sizing/rsp14t.toml`, and the comparator's schematic `build/netlist/strongarm.spice` from `sizing/strongarm.toml`, and prints where they are |
| `make test` | runs the pytest tests, the placement check, the wiring check, the LEF join check, `make predict`, then `signoff run` on every configuration in `signoff/`, whole, and last `make predictions` |

Each of them first makes the virtual environment `.venv` with `python3 -m venv` and installs the package and its dependencies into it, when `.venv` is missing or `pyproject.toml` or `constraints.txt` is newer than the last install. `constraints.txt` pins every Python package that the environment holds, pip and setuptools included, to one version, and pip reads it both for the install and for the isolated build of the package. A fit rerun on another processor or a later day then differs from the committed device table only where the BLAS kernels round differently, in the last written digit. To move to newer packages, install them into a fresh environment, run the tests, and write the versions of `pip freeze` into `constraints.txt`. `.ci/run` installs the system packages it uses, runs `make` and `make test`, and prints the pending list.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | the schematic netlist only |
| `make gds` | the layout only |
| `make comparator` | the comparator's schematic only (`python -m sizer.netlist --comparator`) |
| `make placement` | reads the layout back and checks every separation limit and each device's identity, writing `build/layout/placement.json` |
| `make wiring` | extracts the cell and compares its write time in both directions with that of the same netlist without the storage nodes' wiring, at ss and -40 °C (see below) |
| `make signoff` | `signoff run` on every configuration |
| `make variants` | the layouts and netlists of the other sizings, of the MOS primitive sheet and of the 2 x 2 tile |
| `make two-node` | a 24 fC strike shared between two storage nodes, for three pairs, at tt and 27 °C on the schematic |
| `make devices` | reruns the single-device sweeps and rewrites the fitted device table `sizer/device_table.toml` (49 s with two jobs on eight cores, `doc/budget.rst` entry 3) |
| `make predict` | extracts the drawn cell and writes the predicted figure of every specification row to `build/report/predictions.csv`, with a printed table (2 min 39 s on two cores, `doc/budget.rst` entry 3) |
| `make benches` | writes the six cell benches into `build/benches/` at one corner (`CORNER=ss TEMP=-40`, default tt and 27 °C) on the extracted cell, for running by hand |
| `make qcrit` | bisects the critical charge of every storage node in both stored states at tt, ss and ff and -40, 27 and 125 °C on the extracted cell, through a process pool, and rewrites `doc/qcrit.rst` and `build/report/qcrit.csv` (42 s with six jobs on eight cores, `doc/budget.rst` entry 6) |
| `make mc` | 500 mismatch samples of the `strike_mc` bench through `signoff sim` at the study's weakest point and at tt and 27 °C, with the 95% Clopper-Pearson interval of the flips, and the critical charge of both candidates over 100 samples at the weakest point; and 500 samples of the comparator's `offset` bench at tt and 27 °C, with the sigma and its 95% chi-square interval; rewrites `doc/montecarlo.rst` (the strike part took 8 min 10 s with six jobs on eight cores, `doc/budget.rst` entry 6) |
| `make mc-offset` | the comparator's 500-sample offset run alone, rewriting only its section of `doc/montecarlo.rst` (3 min 47 s with four jobs on eight cores on 23 December 2026, on the sizing before the committed one) |
| `make predictions` | sets each predicted figure beside the figure of the last `signoff run` and fails on a factor of 2 or more (see below) |
| `make screen` | rewrites the optimiser's screen table `sizing/screen.csv` from the equations (11 min with four jobs on eight cores) |
| `make lef-joins` | checks that the ports of every LEF pin with more than one port are joined by metal in the layout (`python -m sizer.lef_joins`, see Views) |
| `make views` | writes the xschem symbols, netlists the testbench schematic into `build/views/` and rewrites the LEF abstracts (`make lef`) (see Views) |
| `make size` | runs the sizing study of `sizing/study.toml` on extracted trials and accepts its best trial through `signoff run --only spec` (`TRIALS`, `SEED` and `STUDY_DIR` override the study file and the journal's folder; see `doc/study.rst`) |

`make test` runs `make predict` before sign-off and `make predictions` after it, so the predictions are made and compared on every CI run. `JOBS` sets the number of worker processes of `make devices`, `make predict`, `make qcrit`, `make mc`, `make mc-offset`, `make screen` and `make size` (default 2). `make qcrit`, `make mc`, `make mc-offset`, `make screen` and `make size` are studies outside `make test`.

## The RSP-14T cell

The cell holds four storage nodes (Q, QB, S0, S1). With a stored 1, Q = S1 = VDD and QB = S0 = 0. Each node has an nMOS pull-down and a pull-up of two stacked pMOS, and two nMOS access devices connect Q and QB to the bitlines.

| Port | Direction | Function |
|---|---|---|
| BL | inout | bitline, on the access device N5 to Q |
| BLB | inout | complementary bitline, on N4 to QB |
| WL | input | word line, the gates of N4 and N5 |
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |

The committed sizing is the accepted trial of the sizing study (`make size`, `doc/study.rst`): Q and QB pull-ups 2.12/0.13 um, S0 and S1 pull-ups 0.315/0.245 um, N1 and N2 2.63 um, N0 and N3 2.485 um and access devices 2.35 um, all nMOS 0.13 um long, drawn at 6.99 x 10.575 um. Its worst write time at ss is 530 ps at -40 °C (`signoff run` of 23 December 2026 on the accepted sizing), still over the 300 ps row, which stays on `signoff/pending`. The feasibility sizing that came before it is kept as `tests/cases/layout/rsp14t_first.toml` for the tests whose hand calculations assume it.

The device connections are in `sizer/topology.py` (`CONNECTIONS`), which the loader, the netlist writer, the layout generator and the placement check all import. The sizing file `sizing/rsp14t.toml` gives a width and a length for each of the fourteen devices, one device a line. The loader refuses a missing or unknown device, a width under 0.15 um or a length under 0.13 um, a value off the 5 nm grid, and any kit but `ihp-sg13g2`.

## The StrongARM comparator

The comparator reads the bitlines, so its inputs sit near VDD. A clocked nMOS tail feeds an nMOS input pair, whose drains (DP, DN) feed a cross-coupled nMOS and pMOS latch (XP, XN). Four pMOS devices reset DP, DN, XP and XN to VDD while the clock is low, and two inverters drive the outputs from the latch nodes. OUTP rises when INP is above INN.

| Port | Direction | Function |
|---|---|---|
| CLK | input | evaluates while high, resets while low |
| INP | input | bitline side whose higher level raises OUTP |
| INN | input | bitline side whose higher level raises OUTN |
| OUTP | output | high after a decision for INP |
| OUTN | output | high after a decision for INN |
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |

The connections are in `sizer/topology.py` (`STRONGARM_CONNECTIONS`), and `sizing/strongarm.toml` gives each of the fifteen devices a width and a length under the same loader rules as the cell. `make comparator` writes the schematic `build/netlist/strongarm.spice`. The comparator's layout belongs to the next release.

## Device constants

The sizing equations use a compact model of `sg13_lv_nmos` and `sg13_lv_pmos` fitted to the kit's own models. `make devices` (`python -m sizer.characterise`) runs single-device ngspice sweeps at tt, ss, ff, sf and fs and at -40, 27 and 125 °C, each in its own run folder under `build/devices/` with one ngspice thread, and fits for every kind, corner and temperature:

| Constant | From |
|---|---|
| drain current: alpha-power law joined to subthreshold through the inversion charge (EKV form), with DIBL, body effect and channel-length modulation | Id against Vgs (-0.3 to 1.2 V) at seven Vds and three source-bulk biases, for four widths (0.15 to 3 um) and five lengths (0.13 to 1 um) |
| threshold, current factor, alpha, subthreshold slope, DIBL and body coefficient of the reference device (1/0.13 um) | the same sweeps |
| off current per um, and tunnelling from drain or source into the gate | the sweeps at negative Vgs |
| gate capacitance per um2, overlap per um, junction capacitance per um2 and per um of perimeter | AC analyses at 10 MHz, the junctions averaged over 0 to 1.2 V |
| gate tunnelling current per um2, and the on-state gate current per um2 of schematic and extracted (`pre_layout=0`) devices, which the leakage takes | the gate current at 1.2 V of 1/0.13, 1/1 and 10/10 um devices, and of devices 0.15, 0.3, 0.5 and 1 um wide at L = 0.13 and 1 um, each with `pre_layout` 1 and 0 |
| Pelgrom A_VT and A_beta with their size-independent floors | 200 instances of each device at 0.15/0.13 um and 4/4 um under `mos_tt_mismatch` at 27 °C, with 1/1 um as a check |

A device between the swept sizes takes the log current per square interpolated in 1/W and 1/L. The table is committed, and its first line names the command that writes it. Two runs of `make devices` write the same file byte for byte.

## Sizing equations and predictions

`sizer/equations.py` predicts every row of both specifications from a sizing, a corner and a temperature, before anything is simulated. It builds the cell's node equations from the fitted devices: the currents of all fourteen devices into Q, QB, S0, S1 and the four stack nodes, and a capacitance matrix of gate, overlap and junction capacitance with the wiring of the drawn cell. The wiring comes from the extracted netlist (`sizer/parasitics.py` sums each storage net and all its pieces by base name, so RC extraction loses nothing). Without an extracted netlist the prediction says that the wiring is left out.

| Figure | Prediction |
|---|---|
| read and write ratio | W/L of the pull-down over the access device, and of the pull-up stack in series over the access device. The least read ratio that keeps read SNM at 120 mV and the greatest write ratio that keeps write margin at 250 mV are found by scaling the pull-downs or the pull-ups, at the tightest point of each row |
| hold and read SNM | the transfer curves of the two tied halves (Q and S1 forced together, QB read; QB and S0 forced together, Q read), solved node by node, then the largest square of `sizer/measure.py`, which the benches share |
| write margin | BL stepped down from VDD with WL and BLB high, following the stored 1 by Newton's method until it is lost |
| write time | the node equations integrated from the stored value with WL rising from 20 ps over 20 ps, both values written, from WL at 50% to the rising node at 90%. The three phases of the plan (QB charged through N4 until S1 starts to fall, S1 falling to P3's turn-on, QB pulled up) are read off the trajectory, with the least voltage of the floating S node. The sensitivity to 1 fF more on each storage node is printed for both directions |
| node capacitance | gate, overlap and junction of every device on the node, plus the extracted wiring |
| critical charge | the two candidate weakest node-states (QB with a stored 1 and Q with a stored 0, mirrors that only the layout's wiring sets apart) struck by the double exponential of the reference paper, each bisected to 240 fC or "no flip up to 240 fC", and the lesser of the two, with which of them it is |
| peak excursions | a 24 fC strike on Q, S0 and S1 in turn, and how far the struck node and the node that blocks the upset move towards the upset |
| leakage | the supply and bitline currents of the stored state with every stack node at rest, plus the on-state gate current of the devices that are on, interpolated at each device's width and length, with the figures of extracted devices when the cell is extracted |
| comparator offset and decision time | `sizer/strongarm.py`: Pelgrom shares of the input pair and of the latch pairs referred to the input, and the reset, fall and regeneration times of the latch |

`make predict` writes one line for each row at each corner and temperature where the row is held, with the predicted figure, its unit, the limit and an ngspice column that reads "not measured yet". Beside each strike row it writes the continuous figures that the 0/1 row is compared through. Each line also names the schematic netlist and the extracted netlist that the prediction was made from, each with its sha256 (columns `netlist`, `netlist_sha256`, `extracted` and `extracted_sha256`). The comparator's lines name its schematic `build/netlist/strongarm.spice`, after a check that it was written from `sizing/strongarm.toml`, and `none` for the extracted netlist, which it does not have in this release. Before anything is predicted, the schematic netlist is written from the sizing in memory, and `make predict` stops if `build/netlist/rsp14t.spice` differs from it. It also stops if the file time of the extracted netlist is earlier than that of the schematic netlist or the layout, because the extraction would then hold the wiring of an earlier layout. `doc/equations.rst` gives the figures of the committed sizings and the runs that hold each kind of prediction to ngspice.

### Predictions beside ngspice

`make predictions` (`python -m sizer.predictions`) sets every figure of `build/report/predictions.csv` beside the figure of the last sign-off run of its configuration, and writes `build/report/predictions_vs_ngspice.csv` with the ngspice figure, the ratio predicted/ngspice and a verdict. It reads a row's own figure from `build/signoff/BLOCK/spec/values.csv`, and the other figures (such as `write_time.write_0_ps`) from the `name = number` lines of that run's `run.log` and `post.log`. It neither remakes the predictions nor reruns sign-off, so run `make predict` and `signoff run` first. `make test` does so in that order.

The predictions of each block must come from the views of its sign-off run. The sha256 of the schematic netlist in `predictions.csv` must equal the one that `build/signoff/BLOCK/report.json` lists under `inputs` for the schematic of the block's `[[cell]]`. The sha256 of the extracted netlist must equal that of the run's own extracted cell, `build/signoff/BLOCK/netlists/BLOCK.spice`. Predictions that name `none` for a view pass that check only when the sign-off run has no such view either. This holds for the comparator's extracted netlist. Any other difference stops the command with exit code 2 and a one-line message that names the file and hash of each side. A `report.json` that is missing beside a `values.csv`, garbled, or without `inputs` stops it in the same way.

A figure agrees when the ratio lies strictly between 0.5 and 2. Where the `qcrit` bench found no flip up to its bound (`critical_charge_censored = 1`), its critical charge is a lower bound: a prediction of no flip, or one above half the bound, reads "beyond the bound" and passes, a smaller one is a miss, and the absent `weakest_is_qb_stored_1` also reads "beyond the bound". Flip and decides figures agree only when both sides are equal. A factor of 2 or more is a miss and fails the command, unless the point is listed in `sizer/prediction_misses.toml` with its figures and a reason. A listed point that agrees again also fails, so that the list cannot go stale. A figure that has not been measured fails as `missing` when its configuration has the bench that measures it, even if its row is pending. A pending row may miss its limit, but its figure must still be there. A figure without a configured bench reads `pending` if `signoff/pending` lists its row, and `no bench yet` otherwise. A missing area fails unless its row is pending. A missing or garbled input file stops the command with exit code 2 and a one-line message naming the file. The last line counts each verdict and ends in PASS or FAIL.

## Benches

The cell's static and write rows are measured by four ngspice decks under `benches/`: `snm` (hold and read SNM from the butterfly of the two tied halves), `write_trip` (write margin from a bitline sweep), `write_time` (a 0 and a 1 written through bitline drivers with 20 fF, the worse reported) and `leakage` (supply and bitline current in hold). Its strike rows are measured by two more: `strike` (Q pulled down, S0 pushed up and S1 pulled down by a 24 fC double exponential, one instance each) and `strike_mc` (QB with a stored 1 and Q with a stored 0 pushed up by 24 fC, one mismatch sample a run). A command bench, `qcrit` (`python -m sizer.qcrit bench`), bisects the critical charge of those two candidates and strikes the other six node-states once with the lesser. `signoff run signoff/rsp14t.toml` runs them on the extracted cell at every corner and temperature of the locked rows, and the `snm`, `write_time` and `strike` benches finish in a post script, `python -m sizer.benches post NAME`. Each of these benches sets the stored state and prints no figure unless Q - QB is at least 0.9 VDD before its stimulus. `doc/benches.rst` and `doc/strike.rst` describe them.

The `tile_read` bench writes and reads the extracted 2 x 2 tile as an array does, with the tile's VSS tied to ground at its one VSS port, as its LEF allows. It writes row 0 with (1, 0) and row 1 with (0, 1), then reads row 0 six times and row 1 six times. Each read precharges the bitlines, raises the word line and clocks one StrongARM comparator (the committed schematic) on each column 300 ps later. Drivers, precharge devices and the 20 fF bitline loads are kit devices and capacitors in the deck. Its post script counts a read as wrong when the comparator returns the wrong bit or is undecided, or when the bitlines are split by less than the 50 mV with which the comparator's `decides` row is held. The project's row `tile_reads` allows no wrong read at every corner and temperature. `doc/benches.rst` describes it.

The comparator has two benches, which `signoff run signoff/strongarm.toml` runs on its schematic. `decision` reads VDD against VDD - 50 mV from two 20 fF bitline capacitors, precharged and then left floating before the clock rises, in both orders, and prints `correct`, `decision_ps` and the kickback dip of each input. `offset` bisects the input-referred offset of one mismatch sample inside one run. Both use a 1 GHz clock with 20 ps edges, which the equations share. `doc/comparator.rst` describes them.

To run one bench alone, use `python -m sizer.benches run NAME --corner ss --temp -40` (add `--cell build/netlist/rsp14t.spice` for the cell's schematic, and `--seed N` for mismatch sample N; the comparator's benches take its schematic, and `tile_read` the extracted tile `build/extracted/rsp14t_tile.spice`, which `make build/extracted/rsp14t_tile.spice` writes). The deck, the cell, the corner's library line and the one-thread `.spiceinit` are written into `build/benches/NAME/`, where `ngspice -b deck.sp` runs it again by hand. `doc/benches.rst` describes each bench, its second method and its figures at every corner.

## Layout

The layout is drawn by `sizer/layout/rsp14t.py` from the same sizing file, with an own MOS primitive (`sizer/layout/mos.py`) under the kit's ordinary logic rules. Every rule value that the generator uses is in `sizer/layout/rules.py` with its rule name. The cell is a block with its substrate and well ties inside, and it tiles into an array by mirroring. The generator works in named steps: `place` puts the chains in their rows and stacks the routing levels, `route_storage` draws Q, QB, S0 and S1, `route_stack_nodes` the four nodes inside the pull-up stacks, `route_supplies` the rails and ties, `route_ports` the bitlines and the word line, and `draw_well_and_boundary` the well, the pSD and the abutment box.

The devices stand in three rows between a VSS rail on the bottom edge and a VDD rail on the top edge (each chain written as its diffusions and gates, left to right):

| Row | Chains |
|---|---|
| pMOS row A (top) | `[VDD P0 a0]`, `[a3 P3 VDD]` on P1's gate, `[VDD P6 a6]` on P5's gate, `[a7 P7 VDD]` |
| pMOS row B | `[Q P4 a6]` on N2's gate, `[a0 P1 S0]` and `[S1 P5 a7]` with S0 and S1 facing, `[a3 P2 QB]` on N1's gate |
| nMOS row (bottom) | `[BL N5 Q N2 VSS N3 S0]`, a gap of at least 1.5 um, `[S1 N0 VSS N1 QB N4 BLB]` |

The gap in the nMOS row keeps N0 from N2 and N5 and N3 from N1 and N4, and a substrate tie stands in it. A channel of at least 1.5 um keeps every nMOS from every pMOS. P3 and P6 stand over the centre of row B, at least 1.5 um to the side of P2 and P4, and the generator refuses a sizing where they do not. N2 and P4 share one poly column (QB), and so do N1 and P2 (Q), P1 and P3 (S1), and P5 and P6 (S0), so Q and QB each run as one Metal1 line through their two drains. In the channel, a lower Metal1 strap joins Q to N3 and the Q column, and an upper one joins QB to N0 and the QB column. S0 and S1 cross the channel on Metal2 and meet P5 and P1 on Metal1 jogs under and over row B. a0 and a7 are Metal1 jogs between the pMOS rows, and a3 (Metal2) and a6 (Metal3) cross each other there. Well ties stand at the two ends of row A, outside the pSD.

| Port | Where |
|---|---|
| BL | Metal2 over the whole height, on the contact at the left end of the nMOS row |
| BLB | Metal2 over the whole height, on the contact at the right end of the nMOS row |
| WL | Metal3 over the whole width, under the nMOS row, with a via stack to N5's and N4's gates |
| VDD | the Metal1 rail along the top edge |
| VSS | the Metal1 rail along the bottom edge |

The abutment box is drawn on prBoundary (189/4) from the origin, and no shape leaves it. The rails lie inside the box, so mirrored rows abut them into one rail, and the well runs to the side and top edges. `doc/layout.rst` gives the floorplan with its figures, its wiring and the write-time attempts.

Each device's name is written at its gate on the kit's TEXT layer (63/0). Q, QB, S0 and S1 are labelled on their Metal1 in the top cell, so that a bench can reach them by name (`xdut.q`). The generator also draws three other sizings of the same cell (`tests/cases/layout/`: every device at the least size, wide devices, and long devices with unequal stacks), which are signed off for DRC and LVS beside the committed one. The MOS primitive is also signed off alone, on a test sheet (`sizer/layout/sheet.py`, cell `mos_sheet`) that draws single devices, contacted and uncontacted chains and unequal widths at sizes from 0.15/0.13 um to 1.0 um wide and 0.5 um long. The sheet does not draw a chain with pads on both sides or a gate without a pad, which the cell uses, so those arrangements are signed off only in the cell and its three other sizings.

The 2 x 2 tile `rsp14t_tile` (`sizer/layout/tile.py`) places four copies of the cell as an array does. The copy beside the first is mirrored about x, the row above is mirrored about y, and the corner is turned by 180 degrees. The copies are flattened into one cell whose ports are BL0, BLB0, BL1, BLB1, WL0, WL1, VDD and VSS, and whose schematic (`python -m sizer.netlist --tile`) holds four instances of `rsp14t`. The tile's two VSS rails, on its bottom and top edges, are joined inside the tile by a 0.4 um Metal4 strap over each column. Each strap lands on a via stack (Via1 to Via3) on the substrate tie's Metal1 riser in the nMOS gap of the lower copy, and on the mirrored stack in the copy above, so the two ports of the tile LEF's VSS pin are one net in the layout. The straps end inside the tile, so tiles abut freely. The tile is checked by DRC, LVS and extraction beside the cell, and read row by row by the `tile_read` bench (see Benches). A cell without exactly one prBoundary rectangle (189/4) from the origin, or without one of its five port labels, is refused.

## Placement check

`make placement` reads the GDS back, finds each device by its label, and measures the edge-to-edge Activ distance of every pair named in the locked limits `signoff/rsp14t.placement.toml` and in the project's own rows `signoff/rsp14t.placement.project.toml`. It also extracts the devices and their nets from the layout and checks that the device under each label is connected as the connection table says, so a label cannot stand on the wrong device. It fails on any distance below its limit and on any missing or garbled input. The same check runs on the three other sizings.

## Wiring check

`make wiring` reads the extracted cell `build/extracted/rsp14t.spice`, prints the wiring of Q, QB, S0 and S1 with the three largest couplings of each and the couplings of the four pairs that move in opposite directions in a write (Q and QB, S0 and S1, QB and S1, Q and S0), and writes a copy in which every capacitor on the four storage nodes is removed. It then runs the `write_time` bench on both netlists at ss and -40 °C and prints, for a 0 written (QB rises) and a 1 written (Q rises), the two write times and their ratio. A direction whose extracted write time is more than 1.25 times the wireless one fails, unless `signoff/pending` lists it as `wiring:write_0` or `wiring:write_1` with a reason, so that CI prints it with every other unmet figure. A listed direction prints as a listed miss with its figures, and a listed direction that meets 1.25 fails, so that the row cannot go stale. A pending line without a reason or without a key of the form NAME:CHECK, a wiring row of another direction or a repeated one also stops the check. A missing or garbled netlist, a netlist without a storage node, a storage node without wiring and a bench that prints no figure all stop the check with exit code 2. The figures go to `build/wiring/report.json`.

At the optimised sizing of the sizing study both directions meet the allowance, at ratios of 1.192 (0 written, 530.2 ps against 444.6 ps) and 1.190 (1 written, 528.2 ps against 444.0 ps) in `make wiring` of 23 December 2026 on the accepted sizing. At the first sizing on the same floorplan they were 1.856 and 1.958, with Q and QB deciding them (`make wiring` on commit 9511b3e, `doc/layout.rst`). The wider devices carry more gate and junction capacitance of their own, while the wires stay about as long.

## Views

`make views` writes the views that other tools read, and pytest checks each with the tool its users would read it with. The machine provides xschem, Icarus Verilog (`iverilog`, `vvp`), Verilator and Magic, and `.ci/run` stops when one is missing.

| File | Written by | Checked by |
|---|---|---|
| `views/rsp14t.sym`, `views/strongarm.sym` | `python -m sizer.views symbols --out views`, from the subcircuits' ports in their order (generated, do not edit) | `tests/test_views_symbols.py`: pins against the ports in order, the committed symbols against a fresh generation, and the testbench below |
| `views/tb_rsp14t.sch` | by hand: the cell's symbol with 20 fF on each bitline, switched bitline drivers, WL and the supplies | `xschem -n -s -q -x` writes `build/views/tb_rsp14t.spice`, whose instance line must list the ports in order, and ngspice runs it with the schematic netlist at tt and 27 °C, writing and reading back a 1 and a 0. A symbol with BL and BLB exchanged and a missing symbol fail |
| `views/rsp14t.lef`, `views/rsp14t_tile.lef` | `make lef`: Magic's `lef write -hide` in `views/lef.tcl` on the generated GDS, with only the cell's ports as pins | `signoff`'s `lef` check (the cells' `lef` keys) and its `rebuilt` check against `build/lef/`, which `make signoff` rebuilds; `tests/test_views_lef.py` (five pins on their metal, CLASS BLOCK, the size, a storage node as a pin refused); `make lef-joins` (below) |
| `views/rsp14t.v`, `views/strongarm.v` | by hand, behavioural Verilog-2005 | `tests/test_views_verilog.py`: the testbenches under `tests/verilog/` in Icarus Verilog (write, read and hold both values, a WL pulse with floating bitlines; both input orders and the reset of the comparator), `verilator --lint-only -Wall` with no warning, and the vector list write 1, read, write 0, read, hold, run both in Icarus and in ngspice on the extracted cell at tt and 27 °C (`tests/cases/views/vectors.sp`), whose read values must be equal |

`make lef-joins` (`python -m sizer.lef_joins --view LEF=GDS ...`) reads each LEF pin with more than one port and extracts the layout's metal nets with KLayout, from Metal1 to TopMetal2 through the vias alone, so neither labels nor the substrate join anything. Every port must overlap one and the same metal net. A pin written with `MUSTJOIN` passes as one that must be joined outside the macro, though its own ports must still be joined. A port on no metal fails, and a missing or unreadable LEF, GDS or layer map stops the check with exit code 2. The committed tile's VSS pin passes through its Metal4 straps. Sign-off's LVS and `lef` checks take same-named labels as one net, so they do not see a pin whose ports are apart. The planted fault `tile_vss_unstrapped` removes the straps and is caught by this check and by the `tile_reads` row.

The cell model reads by pulling the bitline on the stored-0 side down at pull strength, weaker than a write driver, and writes only when strong drivers hold the bitlines apart. The comparator model takes its two inputs as 64-bit vectors carrying volts (`$realtobits`), resets both outputs low while the clock is low, and drives the output of the higher input high on the rising edge. In the ngspice testbench and the vector deck the floating bitline that stays high reads about 1.26 to 1.27 V, above VDD (1.259 V in the vector deck and 1.272 V in the testbench, both at tt and 27 °C in the pytest runs of 24 December 2026), which is probably WL coupling onto the 20 fF line. That has not been traced.

## Sign-off

`signoff/rsp14t.toml` includes the locked limits `signoff/rsp14t.limits.toml` and names the layout and the schematic from `build/`. `signoff/strongarm.toml` does the same for the comparator, which has no layout in this release, so sign-off holds its `decides` and `decides_mismatch` rows on the schematic (the items `decides/schematic` and `decides_mismatch/schematic`), and the rows themselves stay on `signoff/pending` until the layout comes. Both set one ngspice thread (`set num_threads=1`), because ngspice otherwise starts a second thread that spins and slows pooled runs many times over.

Planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the project and caught by the check that its `[[fault]]` entry names:

| Fault | Caught by |
|---|---|
| P0's gate taken to the VSS rail in the layout in place of Q | LVS |
| P3 drawn on one diffusion with P2 in the lower pMOS row | the placement check (`p2_from_p3`) |
| the labels of N0 and N3 swapped | the placement check (device identity, and the distance rows `n0_from_q_nmos` and `n3_from_qb_nmos`) |
| the labels of N1 and N4 swapped | the placement check (device identity alone, because N1 and N4 share one diffusion with N0) |
| N4 widened from 2.35 to 2.6 um in the sizing | the read SNM row (110.3 mV at fs and 125 °C in the signoff run of 24 December 2026 in a copy of the project; at the feasibility sizing the fault widened N4 from 0.3 to 0.45 um and gave 109.8 mV) |
| the numpy write times of the write-time post script taken from WL at 90% of VDD instead of 50% | the project's row `write_time_twice` (at most 1 ps between the `.meas` and numpy write times) |
| I0 of the strike bench computed from tau_a alone, so each source delivers 18 fC | the project's row `strike_charge` (at most 2% between a source's integrated charge and 24 fC) |
| the 2 x 2 tile drawn without its Metal4 straps, so its two VSS rails meet only through the substrate | `make lef-joins` (entry `tile_vss_unstrapped_lef`), and the project's row `tile_reads` (entry `tile_vss_unstrapped_reads`) |
| the area term dropped from the offset law in `device_pair_mv` | the offset-law test `tests/test_offset_law.py` (11.24 against 38.32 mV at 0.15/0.13 um and 0.36 against 1.35 mV at 4/4 um, each a 40-sample static pair), a `[[fault]]` of `signoff/strongarm.toml` |
