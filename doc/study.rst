Sizing study
============

The sizing study searches the seven free values of the RSP-14T cell for the least write time that the margin rows allow, and judges every trial on its own extracted layout, because the wiring decides the write. ``make size`` runs it with optuna's TPE sampler, and its record goes to the generated summary *Sizing study results* (``doc/optimise.rst``).

Free values and box
-------------------

The cell is symmetric, so a trial sets seven values. ``sizing/study.toml`` gives their box, the grid, the seed, the trial count, the stage-3 points, the critical-charge bound with its source, and the acceptance settings.

.. list-table::
   :header-rows: 1

   * - Value
     - Devices
     - Range (um)
   * - ``pullup_q_w_um``, ``pullup_q_l_um``
     - P2, P3, P4, P6 (the Q and QB pull-up stacks)
     - width 0.15 to 3, length 0.13 to 0.3
   * - ``pullup_s_w_um``, ``pullup_s_l_um``
     - P0, P1, P5, P7 (the S0 and S1 pull-up stacks)
     - width 0.15 to 3, length 0.13 to 0.3
   * - ``pulldown_q_w_um``
     - N1, N2
     - 0.15 to 3
   * - ``pulldown_s_w_um``
     - N0, N3
     - 0.15 to 3
   * - ``access_w_um``
     - N4, N5
     - 0.15 to 3

Every nMOS length is 0.13 um, and every value lies on the kit's 5 nm grid. The first trial of a new study is the committed sizing, so that the study starts from a known feasible point.

Stages of a trial
-----------------

Each trial passes three stages and stops at the first that it fails.

1. **Screen.** The trial's read ratio N1/N4 and write ratio (P3 and P2 in series over N4, W/L) are compared with the least read ratio and the greatest write ratio that the equations give at the worst points of read SNM (ff and fs, 125 °C) and write margin (sf, -40 °C). The limits come from ``sizing/screen.csv``, a table over access width and pull-up width that ``make screen`` computes once from the equations and that the screen interpolates in the logarithm of both widths. A trial whose read ratio is more than 10% under its least, or whose write ratio is more than 10% over its greatest, is infeasible without a simulation.
2. **Drawing.** The trial's sizing, netlist and layout are written into ``build/trials/N/`` under the cell name ``rsp14t_tN``, with a configuration that lists that cell alone. The placement check and ``signoff extract`` run there. The extracted netlist is moved into the trial's folder with its subcircuit renamed ``rsp14t``, so that the benches instantiate it, and ``build/extracted/rsp14t.spice`` is never written. A failed placement check, match or extraction makes the trial infeasible.
3. **Benches.** On the trial's extracted cell, ``write_time`` runs at ss and -40, 27 and 125 °C, ``snm`` at ff and fs and 125 °C (hold and read SNM), ``write_trip`` at sf and -40 °C, and ``strike`` at tt, ss and ff and all three temperatures. At ss and 125 °C both candidate weakest node-states are bisected for their critical charge, and the other six node-states are struck once at the lesser candidate's charge, as the ``qcrit`` bench of sign-off does.

The objective is the worse write time of the two directions at the three ss points. Each row that a stage-3 bench measures gives a constraint, its shortfall in the row's own unit: hold SNM, read SNM, write margin and the three strike rows of the specification, and the project's rows ``write_time_twice``, ``strike_charge``, ``weakest_candidates`` and ``weakest_critical_charge``. The critical charge also gives the study's bound minus the lesser candidate's charge, in fC. A bench that prints no figure sets its rows' constraints to 1000 in their units, and a failed drawing sets the ``drawing`` constraint to 1000, so the study goes on and the sampler still learns from the trial. A trial turned away by the screen carries the screen's relative miss times the row's limit, in mV, as an estimate.

The critical charge of the weaker candidate must be at least 28.88 fC: the row's 24 fC plus four sigma of the 100-sample spread of ``make mc`` at ss and 125 °C (1.22 fC on the second floorplan, *Monte Carlo strikes*). A larger bound would hold no row of the specification and would push the study towards capacitance on QB, which slows the write.

Why the strike bench is in stage 3
----------------------------------

A first run of the study (200 trials with ``make size JOBS=7`` on 23 December 2026) had no strike bench in stage 3 and bisected only the two candidates. Its best trials reached 483.3 ps, with wide Q and QB pull-ups and pull-downs, wide access devices and the S0 and S1 pull-ups at their least width and near their greatest length (0.155/0.285 um). The first three that acceptance reran (483.3, 483.8 and 488.2 ps) all failed ``strike_s1``, because a 24 fC strike pulling S1 down flipped the cell at ss and 27 °C or at tt and 125 °C. They also failed ``weakest_candidates``, because two other node-states flipped at the candidates' charge. That run was stopped, and the strike bench and the strike of the six other node-states were added to stage 3 before the study that produced *Sizing study results* was run.

Sampler and workers
-------------------

The sampler lives in one process and uses optuna's ask-and-tell interface. A process pool only evaluates trials, one folder and one ngspice thread a worker. Each batch asks ``JOBS`` trials, and their results are told in trial-number order, so a study with one seed and one ``JOBS`` repeats on one machine. Each trial prints one progress line:

.. code-block:: text

   trial   12: write 1234.5 ps, area 31.20 um2, feasible, best 1100.2 ps (trial 7)

The study is kept in optuna's journal file ``build/study/journal.log``. A study that stops can be resumed by running ``make size`` again: the trials that the stopped run left running under its seed are marked failed, and the study goes on until it holds the trial count. Several machines can share one study through a shared folder (``make size STUDY_DIR=/shared/study SEED=N``). Each further machine must give its own seed, because two samplers with one seed draw the same trials. The seeds are recorded in the study. Repeatability is claimed for one machine only.

Acceptance
----------

A trial's worst points can differ from the committed cell's, so no trial is accepted from the study alone. The best five feasible trials, in order of write time, are each copied into a scratch project under ``build/study/accept/N/`` (the configuration, the benches and the trial's sizing, netlist and layout under the committed cell's names). ``signoff run signoff/rsp14t.toml --only spec`` then runs there, so that sign-off itself runs every row at every point, the Monte Carlo rows included. The first trial whose only failed rows stand on the pending list is written to ``sizing/rsp14t.toml``, with a header naming the command and the study.

When all five fail, the worst point of each failed margin row is added to stage 3 for the rest of the study, which then runs 50 more trials and tries again, up to three rounds in all. The summary names the added points. The study also prints the front of worst write time against cell area. The smallest feasible trial under the 25 um2 stretch row, where there is one, is kept as ``sizing/rsp14t_small.toml``.

Running it
----------

.. code-block:: text

   make screen JOBS=4        # rewrites sizing/screen.csv from the equations
   make size JOBS=6          # runs the study to the trial count of sizing/study.toml, then accepts
   make size TRIALS=50       # a shorter study

``make size`` exits 0 when a trial was accepted and 1 when none was.
