Design review
=============

Before design work started, the plan of the delay cell went through a design review that worked concrete failing cases step by step. The table keeps each of the nine findings with the fix made to the plan and the test or run that covers it, and says which of those tests exist now and which are still to be written.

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
     - The fast path is sized first, to at most 170 ps on the schematic and 190 ps extracted, with at most 8 fF of wiring. V2, V4, multiplexer 2 and the output stage are placed together, and the hold device is of minimum size. If the extracted figure stays over 200 ps after three recorded attempts, the row stays unmet with its best figure.
     - To be written: the delay bench on the schematic at tt before layout, and the fastest_delay row of the sign-off on the extracted cell. Both need the delay cell, which is not built yet.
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
     - To be written: a bench test on a case delayed by 1.2 periods, and a run of code 0101 at ss_hot whose delays at 1 GHz and 2 GHz must agree. No bench is written yet.
   * - 4
     - Power and duty rows read no bench
     - The locked rows read power.max_uw and duty.worst_pct, which no bench printed, so the stretch rows were never measured.
     - medium
     - The rows read delay.power_max_uw and delay.duty_distortion_pct, and the delay bench gives the cell a supply source of its own.
     - To be written: the delay bench, whose sign-off report must show figures for power_1g, power_corners and duty_cycle.
   * - 5
     - Model check blind to R and C, and a refit of rank 2
     - With the Table I values of the delay-cell paper, R0 C is 0.6 ps against 49 ps of delay. A model without R or C passes a 10% test on crossing times, and so does one with C up to 5.6 times too large. R and C enter only as products, so a fit of R0, R1 and C has rank 2.
     - high
     - The check also compares the RC part of each crossing, at the Table I values and at C = 20 fF. The refit fits tau0, 2 tau3 + tau5, R0 C and R1 C, and C is taken from extraction.
     - To be written: ``make check-model`` with planted copies of the model that return the pure delay or double C, which must fail it, and a fit test on a synthetic code book. The model is not written yet.
   * - 6
     - CI time over budget
     - 1,590 to 2,235 transients at 3 to 5.4 s each take 40 to 100 minutes on 2 cores, against 60 minutes for CI. As probe figures, a 1 ps step cost 4.7 s a transient and a 5 ps step 0.8 s, with delays within 0.1 ps of each other.
     - high
     - The benches use a 5 ps step. Monte Carlo runs the ten distinct paths and checks the decode of all fifteen codes with an operating point each. The sign-off run is budgeted at 30 minutes on 2 cores, and its time is printed on every CI run.
     - Exists: ``make check`` prints the wall time of the sign-off run, and the CI script prints the time of ``make check``. To be written: the benches that take most of the budget, so the time printed now is that of the nine primitive test cells only.
   * - 7
     - Coarse order on a knife edge
     - With the first targets, R1/R0 is pinned near 1.35, where the gap between codes 0111 and 1001 moves 52 ps per unit of the ratio. At ss_cold the ratio of slow to fast gate delay drops by 20% and the gap goes to about -10 ps. At tt and 1.08 V, a mismatch sigma of 4 ps gives about 2.8 swaps in 40 samples.
     - high
     - R1/R0 is about 2.4, the fast gate is about twice minimum width, both gates have the same length, and the gap d(1001) - d(0111) is at least 15 ps at every corner.
     - To be written: the delay bench at ss_cold and ff_cold on the schematic, the 40-sample Monte Carlo, and a ratio sweep in the Tcl model. The test cells tg_fast and tg_slow share l = 0.13 um and their widths are in the ratio 2.4, but no bench has measured their on-resistance yet.
   * - 8
     - Own checks pass on missing input
     - Magic creates an empty cell for a missing one and exits 0 after a missing GDS, and ngspice exits 0 after a failed measure. A ring check over zero primitives finds zero open rings.
     - high
     - Every own check fails on missing, empty, truncated or garbled input. The ring check compares its instance count with the layout scripts and prints it, and the model check rejects empty numbers.
     - Exists for the library: the library tests of tests/test_lib.tcl, run by ``make check``. They require every primitive to refuse unknown, garbled, empty and off-grid parameters without drawing a cell, refuse a missing cell, and require a layout script that raises an error or names an unknown cell to make Magic exit non-zero and write no GDS. Exists for the layout: ``make check-rings`` reads each built cell back from its GDS, fails on a missing, empty or truncated GDS, on a top cell that the GDS does not hold, and on a gate count that differs from the count its layout script declares, and prints the count it checked. Its tests in tests/test_rings.tcl, run by ``make check``, hold a case for each of these inputs, rings with a cut edge, a gap one grid step wide, the wrong implant and no contact, and three cases that must pass, a ring closed through a neighbour's edge, two abutting inverters, and a pMOS whose n-well is drawn in the ring's cell. To be written: the model check with a deck that holds an error, and the datasheet generator with a values.csv that lacks a corner.
   * - 9
     - One failing Monte Carlo sample voids the run
     - A stuck OUT makes the delay measure fail. The sign-off voids a run whose failed measure feeds other lines, so the sample gives no figure and the yield row fails even at 39 good samples of 40.
     - medium
     - Pass and fail figures come from per-cycle maxima, minima and crossing counts, and the delay measures are listed in the bench's may_fail.
     - To be written: a planted stuck-output copy of the cell that must print pass = 0 and failing_codes = 1 rather than a void run. The Monte Carlo bench and the delay cell are not built yet.

Cases found sound
-----------------

The review also worked these cases and found no fault in them: the area (about 800 to 1,200 um2 with rings), the power (about 125 uW at tt, 1 GHz, code 1111), the span at ff (about 100 to 117 ps), the settling of the slow node at ss and 1.08 V, the start-up of the ring oscillator with EN low, the hold on code 0000, and the decode of aliased codes. The figures are estimates of the review, and the benches that will measure them are still to be written.

Faults of the specification
---------------------------

Two faults are entries of the sign-off configuration now. The poly spacing cut is planted in a primitive and must fail DRC. The removed guard ring drops the n+ ring of the transmission gate and must fail ``make check-rings``. The widened slow gate, the INT1 to INT2 short and the open output drain come with the delay cell and its benches, and are still to be written.
