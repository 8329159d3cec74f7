Sign-off run time
=================

CI runs ``make check``, which ends in the whole sign-off run, and it must finish within 60 minutes on a machine that may have only two cores. Nearly all of that time goes into the delay and swing benches on the extracted cell. Four choices keep the run short: ngspice's KLU solver, the ten distinct decoded paths in place of the fifteen codes, short transients that hold only the cycles that the figures need, and a 10 ps time step. The first three move no figure, and the step moves a delay by under 1 ps.

Bench forms
-----------

The fifteen non-zero codes decode onto ten distinct paths (bench/decode.csv), and an aliased code drives the same devices as its path, because every enable of a transmission gate comes from an inverter. Each bench therefore runs one transient for each path, named by its enables, and checks at an operating point of each of the fifteen codes that the cell decodes it onto the enables and holds of the decode table. The delay bench also runs the alias 0100 beside 0101 and fails the run when the two differ by more than 0.1 ps. The full fifteen-code code book is measured by ``make codebook`` outside CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - Transient of one path
     - What the figures use
   * - delay
     - 3 cycles at 1 GHz from 100 ps, then 2 GHz from 3.1 ns to 6 ns
     - 1 GHz cycles 2 and 3; power over the two whole 1 GHz periods from the second rising IN edge; 2 GHz edges after three settling periods, whose OUT edges arrive before 6 ns
   * - swing
     - 2 GHz from 100 ps to 3.2 ns
     - OUT's own cycles after three settling periods, at least two of them
   * - swing, zero test from 1011 and from 0101
     - for each, 1.2 ns at 2 GHz to find a high phase of INT2, then 3.5 ns with the switch to 0000
     - OUT from two periods after the switch
   * - swing, chained deck, four coarse paths
     - 3 cycles at 1 GHz from 100 ps, then 2 GHz from 3.1 ns to 6.6 ns, with three extracted cells
     - OUT's own cycles after three settling periods from the first IN edge after 3.1 ns, at least two of them

The longest 1.2 V delay at any corner, 517.9 ps (0101 rising at ss_hot, 1 GHz, sign-off run of 2026-12-20), puts the last counted 2 GHz falling edge's OUT edge at about 5.94 ns, inside the 6 ns transient.

Solver
------

Every simulation of the sign-off uses KLU, set once as ``options = "klu"`` in signoff/delay_cell.toml. ``make solver-check`` runs the delay and swing benches at tt and ss_cold with that option removed, so with ngspice's default solver (SPARSE 1.3), and compares every figure they print with the last whole sign-off run, delays within 0.05 ps and other figures within 0.1%. It was run after the sign-off run of ``make check`` of 2026-12-21 (commit "Benches run the ten decoded paths with KLU, ..."): all 164 figures of the six runs (delay at 1.2 V, swing at 1.08 V and 1.0 V, at each corner) were equal as printed, to 0.01 ps and 0.01 uW. No bench misbehaved with KLU, so none keeps SPARSE.

On one thread, a 6 ns delay transient of the extracted cell at tt took 5.0 to 6.6 s with KLU and 10.6 to 11.9 s with SPARSE, and a 3.2 ns swing transient at 1.08 V took 3.9 to 6.3 s with KLU (ngspice ``rusage`` on copies of the sign-off decks, 2026-12-21).

Time step
---------

The resized cell extracts to 128 transistors, 1,607 resistors and 1,237 capacitors, and the widened-slow-gate fault runs the delay bench once more at every corner on one thread. With the 5 ps step the two-core CI run would take about an hour, so CI runs every transient of both benches with a 10 ps step, which halves the time of a transient (a copy of the sign-off delay deck at tt of the cell before the resizing took 4.5 s against 7.7 s for path 1010 on one thread, ngspice ``rusage``, 2026-12-21). ``make full-forms`` runs the benches with the 5 ps step at tt and ss_cold and compares every figure with the last sign-off run, delays within 1 ps and other figures within 2%.

It was run after the sign-off run of 2026-12-22 on commit 2237dad, with the delay bench at 1.2 V and 1.08 V and the swing bench with both its decks at 1.08 V and 1.0 V at each of the two corners (``make full-forms``, 2026-12-22). Every delay agreed within 0.75 ps (1111 falling at 1 GHz, tt, 1.2 V), and four figures differ, so the target exits 1. At tt and 1.0 V the least swing of the stuck path 0101 is 0.40% against 0.41% of VDD, which is 2.4% of a figure near zero. The zero test from 0101 fails in both forms, because INT2 under 0101 peaks at the 90% precondition. With the 10 ps step it never reaches 90% and the code never switches, and with the 5 ps step it switches at 89.94% and fails there. At ss_cold and 1.08 V the least swing in the chain, that of the stuck path 0101, is 1.02% against 0.93%, and the chained peak of 1001 is 79.65% against 80.62%, which is within the 2%. failing_codes, chain_failing_codes, zero_pass and every other figure of those runs are equal.

Short forms against the long forms
----------------------------------

The long forms ran each of the fifteen codes in two transients, 4 ns at 1 GHz and 2.5 ns at 2 GHz, and took the mean from the second cycle on. The sign-off run of 2026-12-21 on main before this change (commit "Pull-down and nand2 reach their rings ...", SPARSE) was measured again with the old bench/measure.tcl and compared with the short forms at tt and ss_cold (``tclsh bench/compare_figures.tcl --ps 0.5 --pct 0.5 --common``).

* Every 1 GHz delay moved by at most 0.02 ps, and every power figure, fastest_ps, coarse_swaps, fine_swaps and stuck_codes not at all. At tt every 2 GHz delay moved by at most 0.05 ps, and duty_distortion_pct stayed at 2.40%.
* At ss_cold five 2 GHz delays moved by 0.08 to 0.85 ps, most for 0101 rising (498.00 to 497.15 ps) and 1001 rising (368.79 to 368.10 ps), and duty_distortion_pct moved from 4.84 to 4.79%. The long form's mean included the second and third cycles after the start from DC, which had not settled. A second simulation of 12 ns at 2 GHz from DC at ss_cold gives, cycle by cycle, 517.78, 499.47, 497.36, 497.16 and then 497.14 ps for 0101 rising, and 368.09 ps settled for 1001 rising, so the short form reads the settled delay within 0.01 ps.
* span_ps moved by up to 2.58 ps (1 GHz falling at ss_cold, 264.68 to 262.10 ps) and 1.59 ps at tt, because the slowest falling code of the long form was the alias 0100, which is 1.6 to 2.6 ps slower than its path 0101. The ten paths cannot see that difference between aliases.
* swing_min_pct of a stuck output at ss_cold, 1.08 V moved from 0.14 to 0.65%, because it is now the least swing over whole periods after three settling periods rather than two. failing_codes and every zero-test figure were equal at both supplies.

Budget
------

A CI budget is the count of transients times the measured time of one. The table gives the benches as they now stand on the cell of commit 25e8e8e, whose extracted netlist holds 128 transistors. The processor time of each bench is the sum over its runs of the time from each run's deck to its post log, or to the log of each deck for the swing command, in the two-core CI run of that commit below, where signoff ran two runs at a time. The operating points of the decode check take 0.2 to 0.5 s each.

.. list-table::
   :header-rows: 1

   * - Item
     - Transients in one CI run
     - Processor time in CI (min)
   * - delay bench: ten paths and the alias 0100, both frequencies in one transient, 11 corners, 1.2 V
     - 121, and 165 operating points
     - 8.8 (44 to 60 s a corner)
   * - delay bench as above at 1.08 V
     - 121, and 165 operating points
     - 9.6 (47 to 60 s a corner)
   * - swing bench, swing deck: ten paths and the zero test from 1011 and from 0101 (two transients each), 11 corners, 1.08 V and 1.0 V
     - 308, and 330 operating points
     - 15.0 (37 to 48 s a corner and supply)
   * - swing bench, chained deck: four coarse paths with three extracted cells, 11 corners, 1.08 V
     - 44
     - 10.6 (52 to 68 s a corner)
   * - widened-slow-gate fault: the delay bench on the patched cell, 11 corners, 1.2 V
     - 121, and 165 operating points
     - 21.3 (51 to 165 s a corner)
   * - Monte Carlo, ring bench
     - not built
     -

Each of the fault's runs took longer than the same bench in the spec check, and the faults check took 689 s for 21.3 processor minutes of these runs, so signoff ran them beside one another. Why each took longer was not measured.

The chained deck also ran at 1.0 V in the two-core run of commit 156f40d, where it took 12.5 processor minutes (54 to 83 s a corner) against 10.0 at 1.08 V, and make check took 43 min 17 s. The row it serves, rail_to_rail, is at 1.08 V, so it now runs at that supply only.

Measured runs
-------------

Each ``make check`` prints the wall time of every own test target and of the sign-off run, and ``signoff run`` prints the time of each of its checks.

.. list-table::
   :header-rows: 1

   * - Run (2026-12-21 unless given)
     - make check
     - signoff run
     - spec
     - faults
   * - main before this change, all eight cores, ``signoff run`` alone with SPARSE
     -
     - 906 s
     - 854 s
     - 51 s
   * - main, six cores (``taskset -c 2-7 make check``)
     - 9 min 3 s
     - 447 s
     - 383 s
     - 62 s
   * - clean clone, two cores (``taskset -c 0,1 bash .ci/run``)
     - 20 min 23 s
     - 1117 s
     - 1031 s
     - 84 s
   * - clean clone, all eight cores (``bash .ci/run``)
     - 7 min 17 s
     - 334 s
     - 285 s
     - 47 s
   * - clean clone of the inverter-driven decode, two cores (``taskset -c 0,1 bash .ci/run``, commit "Enables of the transmission gates driven by ...")
     - 32 min 28 s
     - 1812 s
     - 1699 s
     - 111 s
   * - clean clone of the two-row cell, two cores (``taskset -c 0,1 bash .ci/run``, commit "Sizing report and review rows for the two-row cell ...")
     - 39 min 38 s
     - 2239 s
     - 2102 s
     - 137 s
   * - clean clone of the two-row cell, six cores (``taskset -c 2-7 bash .ci/run``, commit "Review section on the own checks ...")
     - 15 min 38 s
     - 794 s
     - 721 s
     - 71 s
   * - clean clone of the resized cell with the widened-slow-gate fault and the 10 ps step, two cores (``taskset -c 0,1 bash .ci/run``, commit 2aa241b "Fixture V0 in two fingers ...")
     - 48 min 3 s
     - 2735 s
     - 1392 s
     - 1342 s
   * - clean clone of the cell with V4 at 1.6/3.2 um and the delay bench at 1.2 V and 1.08 V, two cores (``taskset -c 0,1 bash .ci/run``, commit e42637f, 2026-12-21)
     - 26 min 28 s
     - 1528 s
     - 914 s
     - 614 s
   * - clean clone with V4 at 1.1/2.2 um and the chained swing deck at 1.08 V and 1.0 V, two cores (``taskset -c 0,1 bash .ci/run``, commit 156f40d, 2026-12-22)
     - 43 min 17 s
     - 2520 s
     - 1753 s
     - 767 s
   * - clean clone with the chained swing deck at 1.08 V only, two cores (``taskset -c 0,1 bash .ci/run``, commit 25e8e8e, 2026-12-22)
     - 35 min 17 s
     - 2026 s
     - 1337 s
     - 689 s

In the first two-core run the own test targets took 95 s together (test-rings 26 s, test-measure 28 s, check-model 27 s, check-rings 10 s, test-lib 3 s, test-compare 1 s), and DRC, LVS and extraction 69 s. The whole CI used 38.0 processor minutes. In the two-core run of the two-row cell the own targets took 125 s (test-measure 52 s, check-model 27 s, test-rings 26 s, check-rings 15 s, test-lib 4 s, test-compare 1 s), and the whole CI used 74.1 processor minutes. The two-core runs of 2026-12-21 ran beside other jobs on the six other cores, which share the memory, so they may read a little slow.

In the two-core run of commit 25e8e8e the whole of .ci/run took 35 min 19 s, within the 60 minutes of CI and about 20 minutes inside the 55-minute time-out of ``make check``. Without the faults check (689 s) it took about 24 minutes, within the plan's 30 minutes for .ci/run on two cores before Monte Carlo, the span fault and the ring bench. The chained swing deck adds 10.6 processor minutes to the 33.4 of the delay bench and the swing deck. The own test targets took 83 s (test-measure 44 s, test-rings 16 s, check-model 14 s, check-rings 7 s, test-lib 1 s, test-gate-ron 1 s), and DRC, LVS and extraction 106 to 108 s each. The two-core run of 156f40d shared the machine with other simulations on the six other cores, and that of 25e8e8e ran beside no other simulation. In the two-core run of commit e42637f, before the chained deck, the whole of .ci/run took 26 min 31 s and 43.0 processor minutes.

The two-core run of the resized cell on commit 2aa241b took 48 min 3 s, of which 1342 s went to the faults check. Why that run was slower was not measured. The 400 transients of the 40-sample Monte Carlo, at about 4 s each as a transient of the delay bench in the run of e42637f, would add about 13 minutes on two cores, which leaves about 12 minutes of the hour.
