Design review
=============

Before design work started, the plan of the delay cell went through a design review that worked concrete failing cases step by step. A second reading of the plan against the specification added two cases, and a probe of the whole cell on plain transistors added two more. The tables keep each finding with the fix made to the plan and the test or run that covers it, and say which of those tests exist now and which are still to be written.

Figures called probe figures were measured on plain transistors with the kit's models while the plan was fixed. Limits are those of the specification.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 26 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Fastest code near the 200 ps limit
     - At tt, codes 0010 and 1011 pass four inverters and one fast gate. A first estimate, scaled from a slow-input inverter, gave 243 to 272 ps. A tapered path gave 171 ps rising and 164 ps falling as probe figures, and 205 ps and 196 ps with 2 to 3 fF added on each node.
     - high
     - The fast path is sized first, to at most 170 ps on the schematic and 190 ps extracted, with at most 8 fF of wiring. V2, V4, multiplexer 2 and the output stage are placed together, and the hold device is of minimum size. In the resized cell the fast gate of multiplexer 2 is two gates in parallel, because one gate primitive fits at most about 1.4/2.4 um in the frame. If the extracted figure stays over 200 ps after three recorded attempts, the row stays unmet with its best figure.
     - Exists on the extracted cell: the delay bench of the sign-off run of 2026-12-22 on commit 2237dad gives 190.73 ps for the fastest code at tt (rising, 1 GHz), under the 200 ps row and 0.7 ps over the plan's 190 ps budget. ``make wiring`` on that cell gives 20.9 fF on the fast path against the plan's 8 fF. Before the resizing the two-row cell gave 181.8 ps with 16.1 fF. The report Delay cell sizing gives the recorded attempts of the resizing in its section Attempts.
   * - 2
     - Test cells without a device fail LVS
     - The sign-off LVS fails an analog cell whose schematic holds no device, so a bare ring, a bare tap strip or frame_array as four empty frames fails every run. The two outer VSS rails of a 2 by 2 frame array are also separate nets.
     - high
     - Every test cell holds a transistor. ring_n is a ring around one nMOS, tap_strip has an inverter beside the strip, and frame_array has an inverter in each frame. The outer VSS rails of frame_array are strapped in metal.
     - Exists: the sign-off DRC, LVS and extraction items of ring_n, tap_strip and frame_array pass. ring_n holds a transistor, tap_strip an inverter beside its two strips, and frame_array an inverter in each of its four frames, with its two outer VSS rails strapped on Metal2 so that LVS finds one VSS net.
   * - 3
     - Crossings paired wrongly at 2 GHz
     - Code 0101 at ss, or in Monte Carlo at 1.08 V, takes 520 to 600 ps, which is longer than the 500 ps period. Pairing an IN crossing with the next OUT crossing reads about 50 ps, so coarse_swaps becomes 1 and every Monte Carlo sample fails.
     - high
     - The k-th IN crossing is paired with the k-th OUT crossing of the same direction, counted from the reset state.
     - Exists: at 1 GHz bench/measure.tcl pairs the k-th IN and OUT crossings of each direction from the reset state, and every delay must be under one period. At 2 GHz it pairs each IN edge after three settling periods with the one OUT edge within half a period of the same path's 1 GHz delay after it (finding 19). ``make test-measure`` reads a 2 GHz delay of 1.05 periods (525 ps) correctly, with and without its first pulse, counts as stuck a pulse lost after settling and a 1 GHz delay of 1010 ps, and keeps one of 990 ps. In the sign-off run of 2026-12-21 (``make check``), path 0101 at ss_hot gives 517.9 ps rising at 1 GHz and 512.6 ps at 2 GHz.
   * - 4
     - Power and duty rows read no bench
     - The locked rows read power.max_uw and duty.worst_pct, which no bench printed, so the stretch rows were never measured.
     - medium
     - The rows read delay.power_max_uw and delay.duty_distortion_pct, and the delay bench gives the cell a supply source of its own.
     - Exists: the delay bench prints power_max_uw and duty_distortion_pct, and the sign-off run of ``make check`` of 2026-12-21 on the two-row cell reports power_1g at 145.2 uW (tt), power_corners from 144.1 to 150.9 uW and duty_cycle from 0.55 to 3.20% on the extracted cell. ``make test-measure`` compares the power with a hand calculation of a switched 1 pF load (1439.7 uW against C V^2 f = 1440 uW).
   * - 5
     - Model check blind to R and C, and a refit of rank 2
     - With the Table I values of the delay-cell paper, R0 C is 0.6 ps against 49 ps of delay. A model without R or C passes a 10% test on crossing times, and so does one with C up to 5.6 times too large. R and C enter only as products, so a fit of R0, R1 and C has rank 2.
     - high
     - The check also compares the RC part of each crossing, at the Table I values and at C = 20 fF. The refit fits tau0, 2 tau3 + tau5, R0 C and R1 C, and C is taken from extraction.
     - Exists: ``make check-model`` compares the model with the ideal ngspice deck model/ideal.sp on the crossing time and on its RC part in 96 cases, at the Table I values, at C = 20 fF and at unequal values, and the planted copies model_pure_delay and model_double_c each fail it in the sign-off run of 2026-12-20. ``make refit`` fits tau0, 2 tau3 + tau5 and the R of each gate with C of INT1 and INT2 from the extracted cell (10.97 and 10.53 fF), recovers every parameter of a synthetic code book within 1e-4 in its tests, and leaves an rms residual of 4.99 ps on the extracted code book (make refit of 2026-12-20).
   * - 6
     - CI time over budget
     - 1,590 to 2,235 transients at 3 to 5.4 s each take 40 to 100 minutes on 2 cores, against 60 minutes for CI. As probe figures, a 1 ps step cost 4.7 s a transient and a 5 ps step 0.8 s, with delays within 0.1 ps of each other.
     - high
     - The benches use a 5 ps step in their full forms and a 10 ps step in CI, compared by ``make full-forms``. Monte Carlo runs the ten distinct paths and checks the decode of all fifteen codes with an operating point each. The sign-off run is budgeted at 30 minutes on 2 cores before Monte Carlo, the span fault and the ring bench, and 50 minutes with them, and its time is printed on every CI run.
     - Partly met: ``make check`` prints the wall time of each own test target and of the sign-off run, and ``signoff run`` prints the time of each check. A clean clone of the resized cell with the widened-slow-gate fault, pinned to two cores, ran ``.ci/run`` in 48 min 3 s on 2026-12-21 (spec 1392 s, faults 1342 s), within the 60 minutes of CI and the 50-minute budget, but the 40-sample Monte Carlo and the ring bench are not in it yet. With the 10 ps step every delay of ``make full-forms`` at tt and ss_cold agreed with the 5 ps forms within 0.75 ps. The report Sign-off run time gives every run.
   * - 7
     - Coarse order on a knife edge
     - With the first targets, R1/R0 is pinned near 1.35, where the gap between codes 0111 and 1001 moves 52 ps per unit of the ratio. At ss_cold the ratio of slow to fast gate delay drops by 20% and the gap goes to about -10 ps. At tt and 1.08 V, a mismatch sigma of 4 ps gives about 2.8 swaps in 40 samples.
     - high
     - The revised plan sets R1/R0 between 3.2 and 3.5 in each multiplexer by mean conductance, with the slow gate drawn at a longer channel than the fast gate, and every adjacent coarse pair at least 15 ps apart at tt and 10 ps at every corner.
     - Partly met on the extracted cell: ``make gate-ron`` gives R1/R0 of 3.32 in multiplexer 1 and 3.32 in multiplexer 2 on the schematic of commit 2237dad, with slow gates at 0.18 um and fast gates at 0.13 um. coarse_swaps is 0 at every corner and both frequencies at 1.2 V in the sign-off run of 2026-12-22 on 2237dad. The least adjacent coarse gap at 1.2 V is 1.4 ps (sf_hot, 0111 to 1001, falling, 2 GHz) and 3.0 ps at tt, under the 10 ps and 15 ps targets (report Delay cell sizing, section Corners). To be written: the 40-sample Monte Carlo.
   * - 8
     - Own checks pass on missing input
     - Magic creates an empty cell for a missing one and exits 0 after a missing GDS, and ngspice exits 0 after a failed measure. A ring check over zero primitives finds zero open rings.
     - high
     - Every own check fails on missing, empty, truncated or garbled input. The ring check compares its instance count with the layout scripts and prints it, and the model check rejects empty numbers.
     - Exists for the library: the library tests of tests/test_lib.tcl, run by ``make check``. They require every primitive to refuse unknown, garbled, empty and off-grid parameters without drawing a cell, refuse a missing cell, and require a layout script that raises an error or names an unknown cell to make Magic exit non-zero and write no GDS. Exists for the layout: ``make check-rings`` reads each built cell back from its GDS, fails on a missing, empty or truncated GDS, on a top cell that the GDS does not hold, and on a gate count that differs from the count its layout script declares, and prints the count it checked. Its tests in tests/test_rings.tcl, run by ``make check``, hold a case for each of these inputs, rings with a cut edge, a gap one grid step wide, the wrong implant and no contact, and three cases that must pass, a ring closed through a neighbour's edge, two abutting inverters, and a pMOS whose n-well is drawn in the ring's cell. Exists for the model: the tests of ``make check-model`` fail it on a missing deck, a deck with a broken line, and empty, garbled or error lines in the ngspice output. Exists for the wiring report: tests/test_wiring.tcl fails bench/wiring.tcl on a missing netlist, a garbled or one-node capacitor line, a netlist with no capacitor and a net that is not in it. Exists for the benches: ``make test-measure`` fails the measurement on a missing, empty, garbled or short waveform, on a missing, garbled or doubled operating point, and the decode table reader on a missing file, a garbled row, a missing or doubled code and a code that decodes onto no path of its own, and ``make test-compare`` fails the figure comparison on a missing, empty or garbled figure file. Every test file counts the tests it ran and fails when fewer ran than it expects, or when something exits before the count. To be written: the datasheet generator with a values.csv that lacks a corner.
   * - 9
     - One failing Monte Carlo sample voids the run
     - A stuck OUT makes the delay measure fail. The sign-off voids a run whose failed measure feeds other lines, so the sample gives no figure and the yield row fails even at 39 good samples of 40.
     - medium
     - Pass and fail figures come from per-cycle maxima, minima and crossing counts, and the delay measures are listed in the bench's may_fail.
     - Exists for the delay and swing benches: their figures come from crossing counts and per-period maxima and minima in bench/measure.tcl, and the stuck-high and stuck-low cases of ``make test-measure`` give stuck_codes 1, span_ps 0 and failing_codes 1 with exit status 0 rather than no figure. To be written: the Monte Carlo bench, its pass figure and a planted stuck-output copy of the cell run through it.

Second reading and probe
------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 26 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Code 0000 never tested on the transistor cell
     - Every non-zero code drives INT2, so its hold device acts only at 0000. If its gate were tied to VSS in the schematic and the layout, LVS would pass and so would every bench of the fifteen non-zero codes, while OUT floated or sat at mid-rail with crowbar current at 0000.
     - high
     - The swing bench holds code 1011, switches it to 0000 in the middle of a high phase of INT2 while IN keeps toggling, and counts 0000 as a failing code unless OUT stays under 10% of VDD from two periods after the switch. The test also fails when INT2 was not above 90% of VDD at the switch.
     - Exists on the extracted cell: the swing bench at every corner, at 1.08 V and 1.0 V, in every sign-off run. In the run of 2026-12-20 the zero test passes at 1.08 V at every corner but fs_hot, where OUT reaches 16.6% of VDD after the switch, because HOLD2 rises about 700 ps after the gates of multiplexer 2 open (finding 16). ``make test-measure`` fails the test on an OUT that stays high, on OUT at 10.1%, and on INT2 at 89.9% at the switch.
   * - 11
     - Verilog model swallows the 2 GHz clock
     - The slowest code is longer than the 250 ps half period at 2 GHz (343 ps at tt on the schematic). An inertial continuous assignment with that delay drops the pulses, so OUT never toggles, while a test with well-spaced edges still passes.
     - medium
     - The model uses transport delay, a nonblocking assignment with an intra-assignment delay, and its Icarus test drives every non-zero code at 2 GHz and checks the edge count and both edge delays.
     - To be written: the Verilog model and ``make check-verilog``. The rule stands in the README's description of the view, and the case in the pending list.
   * - 12
     - Slow node stops the 2 GHz swing at ss
     - With 0.2 um slow gates and minimum V1 inverters, INT2 rose 10 to 90% in 258 ps at ss and 1.08 V, and codes 0101 and 1001 stopped swinging at 2 GHz.
     - high
     - The revised plan replaced this fix after finding 14. The span comes from the multiplexers, and every internal node must cross VDD/2 in every half period at ss, 1.08 V and 2 GHz, with OUT rail to rail.
     - Open on the extracted cell: the swing bench of the sign-off run of 2026-12-22 on commit 2237dad counts, at 1.08 V and 2 GHz with either drive, 6 failing codes at ss_cold (path 0101, the zero test from 0101 and, with a delay cell driving IN, path 1001), 3 at ss_hot (path 0101 and the zero test from 0101), 2 at fs_cold (path 0101) and 1 at tt_hot, fs_hot and sf_hot (the zero test from 0101, whose INT2 peaks under 90% of VDD). Before the resizing it counted 5 at ss_cold and 1 at ss_hot with the bench's drive. The row stays in the pending list, and the report Delay cell sizing gives the counts in its section Rail to rail at 1.08 V and the attempts in its section Attempts.
   * - 13
     - Coarse pair 1001 and 1101 on a knife edge
     - The probe gave d(1101) 3.5 ps under d(1001) at tt on the rising edge, so corners or mismatch can swap them.
     - high
     - Every adjacent coarse pair at least 15 ps apart at tt and 10 ps at every corner.
     - Open on the extracted cell: coarse_swaps is 0 at every corner and both frequencies at 1.2 V in the sign-off run of 2026-12-22 on commit 2237dad, and the coarse codes keep the paper's order, but the 1001 to 1101 gap is 3.0 ps rising at tt, the least gap at 1.2 V is 1.4 ps (sf_hot, 0111 to 1001), and at 1.08 V 1001 passes 0111 on the falling edge at sf_cold, sf_hot, ss_cold and ss_hot. Before the resizing the 1001 to 1101 gap was 20.9 ps at tt and at least 16.8 ps at every corner. At R1/R0 of 3.3 code 1101 is only a divider's worth slower than 1001, and a weak V0, which gives wider gaps in another order, leaves V0 and INT1 unsettled at 2 GHz (report Delay cell sizing, sections Corners, Low supply and Attempts). To be written: the 40-sample Monte Carlo.

Work on the schematic found one more case, against the specification's fault list, and the extracted cell two more.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 26 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The widened slow gate cannot drop the span
     - The specification's fault widens the slow transmission gate until the span drops under 80 ps. The plan takes the span from V1's extra inverters (finding 12), and a wide slow gate only loads the small inverters that drive it. Both slow gates at 2.0/4.0 um raise the span at ff_cold from 147.9 to at least 183.9 ps, so no patch of this kind can fail the span row.
     - medium
     - The revised plan takes the span from the multiplexers, with R1/R0 of 3.2 to 3.5 and slow gates at a longer channel, and holds the structure span at ff_cold to at most 65 ps with both slow gates widened at their own channel length. The fault is tests/faults/slow_tg_widened.patch, an entry of the sign-off configuration that must fail the span row.
     - Exists: in the sign-off run of 2026-12-22 on commit 2237dad the patched cell, with a second gate at 0.18 um beside each slow gate, gives a span of 64.2 ps at ff_cold, 76.7 ps at tt and 73.7 ps at tt_cold, so the span row fails there and the fault is caught. The 65 ps structure-span target is met on the rising edge and missed on the falling edge (69.3 ps at ff_cold), in the report Delay cell sizing, section Slow gate fault.
   * - 15
     - Wiring of the drawn cell stops the slow paths at ss and 1.08 V
     - Every node of the drawn cell carries 1 to 5.5 fF of wiring, as much as its devices. With the schematic's sizes the fastest code rose from 149 to 238 ps and the slowest from 344 to 786 ps, and the slow codes stopped at 2 GHz even at tt. After resizing, the paths through the slow gate of multiplexer 2 and the blending codes still lose their swing at ss and 1.08 V. Code 1001 needs a strong slow gate there, and code 0111 a weak one.
     - high
     - The primitives put their nMOS and pMOS against the well boundary, every net of the delay path runs on its own Metal3 track with the tracks beside it free, and the cell was resized for its wiring. The cell is now two rows that share the VDD rail, and the primitives' Metal2 lines of different nets run 0.72 um apart. Still to do: the multiplexers resized for the wiring that remains.
     - Exists: the delay and swing benches on the extracted cell in every sign-off run, and ``make wiring``, which holds every delay-path net against the layout budget and exits with status 1 over it. On the two-row cell INT1, V3 and INT2 carry 4.17, 3.17 and 4.56 fF against 2.7 fF each, and the fast path 16.14 fF against 8 fF, because the devices' own terminals carry most of it. OUT's 1.009 fF was compared with a calculation from its drawn shapes (1009 aF). The row rail_to_rail stays pending with its figures (report Delay cell sizing, sections Wiring and Rail to rail at 1.08 V).
   * - 16
     - Slow decode leaves INT2 floating after a code change
     - After a switch to 0000 the gates of multiplexer 2 open before HOLD2 rises at the end of seven minimum gates on long tracks. At fs_hot and 1.08 V, INT2 floats near 0.5 V for about 700 ps and OUT rises to 16.6% of VDD.
     - medium
     - hold2 is built as not (C3 or C2) and not (C1 or C0), five gate levels from the pins in place of eight, every other decode gate is enlarged, and the decode of multiplexer 2 sits beside it in the lower row. The zero test switches from 1011 and from 0101.
     - Exists: the zero test of the swing bench from 1011, which failed at fs_hot in the sign-off run of 2026-12-20, passes at every corner at 1.08 V in the sign-off run of ``make check`` of 2026-12-21 on the present decode. HOLD2 rises 270 to 437 ps after the switch, against 711 to 1230 ps before (report Delay cell sizing, section Decode). On the two-row cell both zero tests pass at every corner at 1.08 V but the two ss corners, where the test from 0101 finds no phase of INT2 above 90% of VDD to switch in. A copy with the switch forced holds OUT at 0.0% there too.

Review of the revised plan
--------------------------

The revised plan was reviewed again, and its findings are numbered from 17 after the project's own. Findings 18 and 20 belong to the resizing of the cell. The fault of finding 20 is now caught, and the targets of finding 18 are not met.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 26 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - CI over budget once every bench is in
     - 1,082 transients (delay 220, swing 242, Monte Carlo 400, span fault 220) at 6.9 s each take 62 minutes on two cores before the builds and the ring bench, and the revised cell holds more devices than the 86 that were timed.
     - high
     - Both frequencies in one transient, ten paths with an operating-point decode check of all fifteen codes, and KLU. The budget is the count of transients times the time of one, timed again on each new netlist, with short forms in CI until it fits 50 minutes.
     - Exists for the delay and swing benches: 374 transients, 5.0 to 6.6 s each for the delay bench and 3.9 to 6.3 s for the swing bench on one thread, and 20 min 23 s for .ci/run on two cores (report Sign-off run time, run of 2026-12-21). ``make solver-check`` finds every figure of both benches at tt and ss_cold equal with KLU and SPARSE. The two-row cell, timed again, runs 429 transients in 39 min 38 s on two cores (delay 24.2 and swing 44.9 processor minutes), over the budget. To be timed: the Monte Carlo, the span fault and the ring bench.
   * - 18
     - Sizing evidence misses the plan's own targets
     - The probe's half-wiring point has a coarse gap of 14.0 ps at tt, against the target of 15 ps, and 11.0 ps at ff_cold. The lumped deck reads the slow paths 4 to 5.5% slow and was never checked at half wiring.
     - high
     - The plan states the real room. The wiring is taken as low as the layout allows, below half where it can, and the sizes are tuned on the extracted layout only.
     - Open: the sign-off run of 2026-12-22 on commit 2237dad gives the coarse gaps per corner on the extracted cell, with a least gap of 3.0 ps at tt (1001 to 1101) and 1.4 ps at 1.2 V (sf_hot, 0111 to 1001), so neither the 15 ps nor the 10 ps target is met. ``make wiring`` on that cell exits with status 1, with INT1, V3 and INT2 at 5.04, 3.48 and 6.42 fF against 2.7 fF each and the fast path at 20.9 fF against 8 fF. The sizes were tuned on extracted copies of the cell (report Delay cell sizing, sections Corners, Wiring and Attempts).
   * - 19
     - Long paths break the cycle bookkeeping
     - At ss_cold, 1.08 V and 2 GHz path 0101 takes 501 to 525 ps, over the period. A short first pulse fails a swinging path, and a lost first pulse shifts the pairing so that 0101 reads about 930 ps and the span row passes.
     - high
     - Three periods settle before counting, each swing cycle is judged on OUT's own crossings, and the whole periods of each 2 GHz pairing come from the same path's 1 GHz delay.
     - Exists: ``make test-measure`` passes a path delayed by 1.05 periods that swings, with its first pulse short or lost, and fails the same path with a top at 89.9% of VDD or a pulse lost after settling; at 2 GHz it reads the true 525 ps delay of a path that lost its first pulse, and counts as stuck one that loses a later pulse. In the sign-off run of 2026-12-21, codes 0100 and 0101 at tt_hot and fs_cold, which failed on their first pulse after the start in the run of 2026-12-20, pass.
   * - 20
     - The planted fault is not the specified fault
     - Copying the fast gate also shortens the slow gate's channel. Widened at its own 0.25 um to the same resistance, the gate adds about 11 fF to INT1 and V1 and 7 fF to INT2 and V3, or 10 to 15 ps on 0101 at ff_cold, and leaves the fault only 2 to 7 ps under 80 ps.
     - medium
     - The fault widens each slow gate at its own channel length, and the 65 ps structure-span target holds for that widened cell.
     - Exists for the fault, with the structure-span target met on the rising edge only. The slow_tg_widened fault of ``signoff run`` puts a second gate at the slow gate's own 0.18 um beside each slow gate, each pair within 1% of its fast gate's resistance by mean conductance (1070.7 against 1072.8 ohm, 635.5 against 638.5 ohm). In the sign-off run of 2026-12-22 on commit 2237dad the patched span is 64.2 ps at ff_cold and 76.7 ps at tt, and the span row fails. At ff_cold the patched span is 64.2 to 64.5 ps rising and 68.9 to 69.3 ps falling, against the 65 ps target.
   * - 21
     - Three gate delays cannot hold INT2 at 0000
     - hold2 is true only at 0000 and needs about five gate levels from the pins, while the fast gate of multiplexer 2 is enabled by C1 itself. From 1011 INT2 floats four levels before hold2 rises, from 0101 one level, and the bench switched from one code only.
     - medium
     - The hold of INT2 asserts within one 2 GHz period of the gates opening at every corner, the enables of multiplexer 2 may be delayed to hold2's depth, and the zero test switches from 1011 and from 0101.
     - Exists: hold2 is five gate levels from the pins. On the two-row cell it rises 298 to 496 ps after a switch from 1011 and 295 to 383 ps after one from 0101 at 1.08 V, within one 2 GHz period of the first gate opening and before the last (report Delay cell sizing, section Decode). The swing bench switches from both codes. In the sign-off run of ``make check`` of 2026-12-21 both pass at every corner at 1.08 V but ss_cold and ss_hot, where INT2 under 0101 stays under 90% of VDD, so the test from 0101 never switches and counts as failing.

Cases found sound
-----------------

The review also worked these cases and found no fault in them: the area (about 800 to 1,200 um2 with rings), the power (about 125 uW at tt, 1 GHz, code 1111), the span at ff (about 100 to 117 ps), the settling of the slow node at ss and 1.08 V, the start-up of the ring oscillator with EN low, the hold on code 0000, and the decode of aliased codes. The figures are estimates of the review, and the benches that will measure them are still to be written. The aliased codes later proved not to be the same circuit on the extracted cell (finding 22).

Aliased codes
-------------

A second simulation of the extracted cell, with every enable net held stiff, traced why aliased codes differed in the code book.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 26 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - Aliases are not the same circuit
     - E3 and E0 came straight from nand2 gates, whose pull-up is one or two 0.45 um pMOS depending on the code, and the transmission gates' channels move the enables while an edge passes. Code 0100 differed from 0101 by 1.6 ps at tt, 0001 from 1001 by 0.9 ps, and at 1.0 V aliases split between pass and fail. With the enables held stiff every alias agreed within 0.01 ps, and 0101 rising was 6 ps faster. The ten-path sign-off could pass a path while an alias failed.
     - medium
     - Every enable and complement that reaches a transmission gate is driven by an inverter of 1.6/3.2 um in two fingers. The delay bench runs the alias 0100 beside 0101 at every corner and fails the run above 0.1 ps apart, and ``make codebook`` refuses a code book whose aliases differ from their paths by more than 0.1 ps.
     - Exists: the enable bounce costs at most 0.69 ps against every enable net held by 10 pF at tt (0101 rising at 2 GHz, ``make codebook`` run of 2026-12-21 and its held copy). Every alias in bench/codebook.csv equals its path within 0.001 ps, and the sign-off run of ``make check`` of 2026-12-21 prints alias_spread_ps = 0.00 at every corner. ``make test-measure`` passes an alias 0.09 ps off its path and fails one 0.11 ps off, slower and faster, and fails a missing or stuck alias run (report Delay cell sizing, section Decode).

Low supply
----------

Runs of the extracted cell at 1.08 V, with the bench's drive and in a chain of cells, found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 6 26 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - 0111 and 1001 swap at 1.08 V
     - At sf and ss, 1.08 V, 1001 passes 0111 on the falling edge.
     - medium
     - None kept. V4 at 1.6/3.2 um was left out (finding 25).
     - Open: sign-off run of 2237dad, row coarse_order_low_supply pending.
   * - 24
     - Two pending rows read too wide
     - With a delay cell driving IN, path 1001 fails rail to rail at ss_cold, and path 0101 in mismatch samples at tt.
     - low
     - The pending list says so.
     - Exists in the pending list.
   * - 25
     - Wider V4 fails 1001 in a chain
     - With V4 at 1.6/3.2 um, 1001 peaks at 86.4% of VDD at ss_hot, 1.08 V, in a chain.
     - low
     - V4 back at 1.1/2.2 um, chained swing drive.
     - Exists: swing bench, every sign-off run.

Own checks
----------

The project's own checks (the measurement, the figure comparison, the ring check, the model check and the refit) were tested twice by a draw of 40 random mutants of their Tcl code, each applied to a copy of the project with its covering make target run. A mutant survives when that target still passes.

.. list-table::
   :header-rows: 1

   * - Draw
     - Result
     - What each survivor got
   * - seed 3141
     - five mutants that change what a check reports survived
     - a test count in every test file, so that a guard that runs the whole check and exits early fails (``harness::expect``); cases for the model's onset and RC part; nested-ring cases, which also found and mended a ring check that reported a contacted ring inside an uncontacted one as having no contact; a case of a garbled capacitance line; cases of paths outside the project
   * - seed 2718, on commit "Eight-core CI time ..."
     - 31 killed, 9 survived, of which two change nothing the checks report (the ``&&`` of the wiring resistance sum and ``min`` for ``max`` in the refit's start point)
     - see below

The seven survivors of the second draw that change behaviour got these cases:

* An edge exactly on a segment's start (``>=`` to ``>`` in measure::within): ``make test-measure`` holds times at, just before and just after both ends of a segment, and an edge at time zero.
* The two figure files of the comparison swapped: ``make test-compare`` runs bench/compare_figures.tcl on two files that each hold a figure the other lacks, and requires each to be named on its own side and the two values in order.
* A gate box on a ring outline's inner edge (``>`` to ``>=`` in the ring check): a case of a bent gate whose box starts on the outline's edge killed it, and the same layout with the gate moved 100 nm inside showed a false pass. The ring check filled from the lower left corner of a gate's bounding box, which for a bent gate can lie in ring material beside a hole, so a gate outside every ring was credited with the ring beside it. The fill now starts in a rectangle of the gate itself, and a gate is enclosed only when every rectangle of it is. After that fix the mutant changes no verdict, because a gate rectangle that starts on the outline's edge touches the free border in every form of the test, so it stands as a third survivor that changes nothing. ``make check-rings`` gives the same result on every built cell before and after the fix.
* The fastest pole sized on the slower multiplexer (``min`` to ``max`` in the model check): ``make test-model`` reads the time step back from the written deck, with either multiplexer the faster, and requires the faster pole over 25.
* An entry of the refit's R1/R0 list doubled or halved: ``make test-model`` requires seven ratios from 1 to 4 in steps of 0.5, in increasing order.
* The largest residual picked backwards (``>`` to ``<``): ``make test-model`` feeds residuals with the largest first, last, in the middle, negative and tied, and requires the greatest magnitude with its sign and code.

The two relative-path helpers of the code book generator and the refit are one procedure in bench/paths.tcl, which gives the root and every path outside it normalized, with cases for paths inside, outside, leaving and entering the root again, and relative inputs.

Faults of the specification
---------------------------

Five faults of the specification are entries of the sign-off configuration. The first four below were caught in the sign-off run of 2026-12-20. The poly spacing cut is planted in a primitive and must fail DRC. The removed guard ring drops the n+ ring of the transmission gate and must fail ``make check-rings``. The INT1 to INT2 short routes INT1 onto the input of the first output inverter, and the open output drain leaves out the Via2 between the output inverter's drain and the OUT pin, and both must fail LVS of the delay cell. The two model faults of the model check are caught there too. The widened slow gate widens both slow gates at their own 0.18 um channel and must fail the span row, which it does at ff_cold, fs_cold, ff_hot, tt_cold, tt and sf_cold in the sign-off run of 2026-12-22 on commit 2237dad (findings 14 and 20).
