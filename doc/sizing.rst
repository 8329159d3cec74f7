Delay cell sizing
=================

The delay cell takes its span from two asymmetric multiplexers, as in the delay-cell paper (section II.B). In each multiplexer the slow transmission gate has 3.32 times the on-resistance of the fast gate (``make gate-ron``), and it is drawn with a 0.18 um channel against the 0.13 um channel of the fast gate. An edge that reaches INT1 or INT2 only through a slow gate is delayed by that gate's RC part, and the coarse codes step by it. The grid provider and the middle inverters add a part of the span that no gate width removes, which the plan's Sizing section calls the structure span. V1's two extra inverters and the INT1 to V3 stage, set against the V2 to V4 stage, make up that part.

The plan's Sizing section holds R1/R0 between 3.2 and 3.5 in each multiplexer, because at about 2.8 in multiplexer 2 code 0111 meets 1001, and at 4.2 path 0101 stops swinging at ss. It also holds the structure span at ff_cold to at most 65 ps with both slow gates widened, at their own channel length, to the resistance of the fast gates, so that the specification's widened-slow-gate fault fails the span row with room.

Every figure below names its run. Most come from the sign-off run of 2026-12-22 on commit 2237dad (``signoff run signoff/delay_cell.toml``, eight cores, benches at a 10 ps step) on the RC-extracted cell, called the sign-off run below.

Equations
---------

With C[3:0] as the paper's control bits, equation system (2) of the delay-cell paper (section II.C) reads, in the cell's net names:

.. code-block:: text

   V0 = -IN delayed by tau0          V1 = -IN delayed by 3 tau0       V2 = -IN delayed by tau0
   INT1 (C3/R0 + C2/R1 + sC) = C3 V0/R0 + C2 V1/R1
   V3 = -INT1 delayed by tau3        V4 = -V2 delayed by tau3
   INT2 (C1/R0 + C0/R1 + sC) = C1 V4/R0 + C0 V3/R1
   OUT = INT2 delayed by tau3 + tau5

For a single gate into a node the step response is one RC pole, so the half crossing comes ln 2 RC after the pure delay. Code 0010 (Table I, code 5) crosses at tau0 + 2 tau3 + tau5 + 0.69 R0 C, which is the fastest path. Code 0101 takes V1 and both slow gates, 3 tau0 + 2 tau3 + tau5 and two R1 C poles. The blending codes drive one node through both gates, and the later branch holds the node at the divider level R1/(R0 + R1) of its swing until it switches.

Each term maps onto a group of devices:

.. csv-table::
   :header: "Term", "Devices", "What it sets"
   :widths: 8, 40, 52

   "tau0", "V0, V2 and the three V1 inverters", "the grid. V1's two extra inverters add to the structure span but no longer carry the span"
   "tau3", "V3, V4 and the first output inverter", "the middle of every path. The INT1 to V3 stage against the V2 to V4 stage adds to the structure span"
   "tau5", "the second output inverter into one cell input", "the edge at OUT"
   "R0", "the fast gate of each multiplexer, at 0.13 um", "the fastest code, and the divider level of the blending codes"
   "R1", "the slow gate of each multiplexer, at 0.18 um", "most of the span and the coarse steps"
   "C", "the gates, drains, hold device and wiring on INT1 and INT2", "every RC part"

``make gate-ron`` (bench/gate_ron.tcl) reads the gates from the schematic and gives the on-resistance of each by mean conductance, with 10 mV across the gate at 13 common-mode levels at tt, 27 C, and gates in parallel summed. It exits 1 when R1/R0 of a multiplexer lies outside 3.2 to 3.5, both ends included. On the schematic of commit 2237dad (``make gate-ron`` of 2026-12-22) both multiplexers pass:

.. csv-table::
   :header: "Multiplexer", "R0 (ohm)", "R1 (ohm)", "R1/R0"

   "1", "1072.84", "3565.62", "3.32"
   "2", "638.54 (two gates)", "2117.76", "3.32"

The fast gate of multiplexer 2 lies on the fastest path and needs 2.4/4.0 um in all to reach its R0. One transmission gate primitive fits at most about 1.4/2.4 um in the 9 um frame, so that gate is drawn as two gates in parallel (xt2f and xt2fb).

Sizes
-----

The sizes are held in xschem/delay_cell.sch. The layout script layout/delay_cell.tcl takes every size from it through sch::sizes, and ``make gate-ron`` reads the gates from it, so you should read the numbers in the schematic of the commit you build. The cell holds 128 transistors. The table names the instances of the delay path and what each sets.

.. csv-table::
   :header: "Instance", "Stage", "What it sets"
   :widths: 18, 32, 50

   "xv0", "V0", "the fast branch into INT1, and with it the coarse order (section Attempts)"
   "xv1a, xv1b, xv1c", "V1", "the slow branch into multiplexer 1, and part of the structure span"
   "xv2", "V2", "the fastest path, and part of the load on IN"
   "xt1f", "multiplexer 1, fast gate", "R0 of multiplexer 1"
   "xt1s", "multiplexer 1, slow gate at 0.18 um", "R1 of multiplexer 1"
   "xv3", "V3", "the slow branch into multiplexer 2, and part of the structure span"
   "xv4", "V4", "the fastest path, and the pull of INT2 under the blending code 0111 against the slow gate (section Low supply)"
   "xt2f, xt2fb", "multiplexer 2, fast gate as two gates", "R0 of multiplexer 2 and the fastest code"
   "xt2s", "multiplexer 2, slow gate at 0.18 um", "R1 of multiplexer 2"
   "xo1, xo2", "output stage", "the fastest code and the edge at OUT"
   "xh1, xh2", "hold devices on INT1 and INT2", "the level of INT1 and INT2 at code 0000"

The bench driver is a copy of xo1 and xo2, and the bench load is a copy of xv0, xv1a and xv2, so every micrometre added to V0, V1A or V2 loads IN twice. tests/test_lib.tcl holds the copies equal to the cell's own instances.

Decode
~~~~~~

The resizing left the decode as design review finding 22 set it. Every enable and complement that reaches a transmission gate comes from an inverter of 1.6/3.2 um in two fingers, and hold2 is five gate levels from the pins (findings 16 and 21).

Wiring
------

``make wiring`` sums, for each net, every capacitor of the extracted netlist that touches it, and holds the delay-path nets against the budget of the plan's Sizing section. A capacitor between two nets of the fast path counts once in its total. On the cell of commit 2237dad (``make wiring`` of 2026-12-22) it exits with status 1, because INT1, V3, INT2 and the fast path are over the budget. The fast path is 12.9 fF past its limit. The column Before gives the two-row cell before the resizing, as recorded at commit 1f8f393 (``make wiring`` of 2026-12-21).

.. csv-table::
   :header: "Net", "Resized (fF)", "Before (fF)", "Budget (fF)"

   "IN", "5.741", "5.20", ""
   "V0", "3.608", "2.96", ""
   "V1A", "2.710", "1.89", ""
   "V1B", "3.198", "2.07", ""
   "V1", "2.479", "2.16", ""
   "V2", "2.477", "2.62", ""
   "INT1", "5.037", "4.17", "2.7"
   "V3", "3.484", "3.17", "2.7"
   "V4", "3.991", "2.29", ""
   "INT2", "6.417", "4.56", "2.7"
   "OB", "3.414", "2.29", ""
   "OUT", "1.704", "1.01", ""
   "fast path (IN, V2, V4, INT2, OB, OUT)", "20.919", "16.14", "8"

Before the resizing the devices' own terminals carried most of the wiring. The resized fast path joins two fast gates of multiplexer 2, wider inverters and a second output inverter of four fingers.

Corners
-------

The delay bench at 1.2 V in the sign-off run gives the figures below. Fastest is the greatest of the four figures of the fastest code (rising and falling, 1 GHz and 2 GHz), and least span is the least of the four spans. Least gap is the least adjacent coarse gap over both edges and both frequencies, and 1001 minus 0111 is the least of its four figures. Power is the greatest over codes at 1 GHz, and duty is the output duty distortion.

.. csv-table::
   :header: "Corner", "Fastest (ps)", "Least span (ps)", "Least gap (ps)", "1001 minus 0111 (ps)", "Power (uW)", "Duty (%)"

   "tt", "190.73", "135.32", "3.0", "11.6", "255.88", "4.32"
   "tt_cold", "188.34", "134.47", "2.8", "10.1", "254.42", "3.97"
   "tt_hot", "194.56", "138.34", "3.4", "10.1", "263.21", "3.70"
   "ff_cold", "149.11", "113.69", "2.5", "6.9", "261.34", "2.44"
   "ff_hot", "155.39", "121.40", "3.0", "7.3", "276.26", "2.51"
   "ss_cold", "233.80", "161.04", "2.9", "12.1", "249.83", "6.09"
   "ss_hot", "244.03", "158.99", "3.9", "10.6", "253.55", "7.16"
   "fs_cold", "190.00", "129.23", "2.9", "16.6", "253.76", "4.86"
   "fs_hot", "197.59", "133.82", "3.6", "16.1", "262.05", "4.49"
   "sf_cold", "185.51", "141.44", "1.7", "1.7", "254.86", "4.50"
   "sf_hot", "191.85", "144.33", "1.4", "1.4", "263.98", "4.64"

The fastest code at tt is 190.73 ps (rising, 1 GHz), which meets the specification's 200 ps row and misses the plan's 190 ps budget by 0.7 ps. The least span is 113.69 ps at ff_cold, against the specification's 80 ps and the plan's 92 ps. coarse_swaps is 0 at every corner and both frequencies.

At tt the code book bench/codebook.csv (``make codebook`` of 2026-12-22 on 2237dad) gives 0111, 1001, 1101 and 0101 at 236.27, 258.40, 261.39 and 334.61 ps rising and 230.38, 243.45, 248.91 and 345.30 ps falling, which is the order of the paper's code book. The plan's gaps of at least 15 ps at tt and 10 ps at every corner are met between 1101 and 0101 only. The gap between 1001 and 1101 is 3.0 ps at tt (rising, 1 GHz), and the least gap at 1.2 V is 1.4 ps (sf_hot, 0111 to 1001, falling, 2 GHz).

The attempts found two causes. At R1/R0 of 3.3 the slow gate barely pulls INT1 back under 1101. V0 takes INT1 through the fast gate to the divider level of 0.77 VDD before V1 arrives, so the blending code 1101 is only about 0.11 R0 C slower than 1001 (attempt 4). A weak V0 lets V1 help INT1 under 1101 and gives the order 0111, 1101, 1001, 0101 with gaps over 15 ps at 1 GHz, but that order needs V0 and INT1 to settle, and they do not settle within a 2 GHz half period (attempt 5). The cell therefore keeps V0 strong and the paper's order with a narrow gap between 1001 and 1101.

Low supply
----------

The specification holds the span and the coarse order at 1.08 V as well, so the sign-off run also runs the delay bench at 1.08 V at every corner. Fastest and least span are as in section Corners. The table gives 1001 minus 0111 on the falling edge at each frequency, the least gap between 1001 and 1101 over both edges and frequencies, and the greatest coarse_swaps.

.. csv-table::
   :header: "Corner", "Fastest (ps)", "Least span (ps)", "1001 minus 0111, fall, 1 GHz (ps)", "1001 minus 0111, fall, 2 GHz (ps)", "1101 minus 1001 (ps)", "coarse_swaps"

   "tt", "242.58", "147.65", "15.0", "10.6", "3.0", "0"
   "tt_cold", "245.58", "152.68", "12.0", "7.7", "2.0", "0"
   "tt_hot", "238.48", "155.06", "13.5", "9.0", "3.4", "0"
   "ff_cold", "188.60", "139.72", "7.8", "6.4", "2.5", "0"
   "ff_hot", "186.18", "140.48", "8.7", "7.7", "3.2", "0"
   "ss_cold", "316.02", "0", "17.5", "-16.9", "1.7", "2"
   "ss_hot", "307.86", "0", "17.5", "-1.1", "3.7", "2"
   "fs_cold", "247.96", "118.00", "23.2", "19.1", "2.6", "0"
   "fs_hot", "242.85", "141.31", "23.5", "18.3", "3.5", "0"
   "sf_cold", "241.79", "178.80", "-0.5", "-4.6", "1.8", "1"
   "sf_hot", "235.17", "171.91", "0.9", "-2.4", "3.7", "1"

At ss_cold and ss_hot path 0101 loses its 2 GHz passage, as in the row rail_to_rail. The bench then counts it as stuck, span_ps is 0 and its pair with 1101 counts as one swap on each edge at 2 GHz. 1001 also passes 0111 on the falling edge at 2 GHz at sf_cold, sf_hot, ss_cold and ss_hot, and at 1 GHz at sf_cold. The rows span_low_supply and coarse_order_low_supply therefore stay in the pending list, the first at ss_cold and ss_hot and the second at those corners and at sf_cold and sf_hot.

The gap between 0111 and 1001 is set by V4. Under 0111 the fast gate of multiplexer 2 pulls INT2 from V4 while the slow gate still holds it from V3, which switches late, so 0111 crosses when V4 has won that contest. Under 1001 INT2 is driven through the slow gate alone and does not settle within a 2 GHz half period at sf and ss, 1.08 V, so its next edge starts early. With V4 at 1.1/2.2 um the nMOS of V4 loses the contest long enough at sf and ss for 1001 to pass 0111 on the falling edge (attempt 8). A wider V4 keeps 1001 behind 0111 with the bench's drive (attempts 9 to 12), but it also shortens the high phase that the cell gives the next cell of a chain, whose path 1001 then loses its swing at ss_hot (attempt 12, section Rail to rail at 1.08 V). V4 therefore stays at 1.1/2.2 um, and the row coarse_order_low_supply stands unmet after attempts 9 to 12.

Rail to rail at 1.08 V
----------------------

The swing bench of the sign-off run runs every path with the two inverters of the swing deck and the four coarse paths with a delay cell at code 0010 driving IN and a whole cell as the load, and counts failing codes at 2 GHz. A path that fails with either drive counts once for every code that decodes onto it, and code 0000 once when either zero test fails. The table gives failing_codes at 1.08 V and the failures of each drive alone. The sign-off run also ran the chained deck at 1.0 V, which CI now leaves out (report Sign-off run time), so the stretch row low_supply (1.0 V) now counts the bench's drive alone. The row rail_to_rail (1.08 V) is not met at six corners, and the row low_supply at ten.

.. csv-table::
   :header: "Corner", "1.08 V, bench drive", "1.08 V, chained", "1.08 V, failing_codes", "1.0 V, bench drive", "1.0 V, chained"

   "tt", "0", "0", "0", "3", "2"
   "tt_cold", "0", "0", "0", "2", "2"
   "tt_hot", "1", "0", "1", "3", "2"
   "ff_cold", "0", "0", "0", "0", "0"
   "ff_hot", "0", "0", "0", "1", "0"
   "ss_cold", "3", "5", "6", "9", "8"
   "ss_hot", "3", "2", "3", "9", "8"
   "fs_cold", "2", "0", "2", "2", "2"
   "fs_hot", "1", "0", "1", "3", "2"
   "sf_cold", "0", "0", "0", "6", "6"
   "sf_hot", "1", "0", "1", "1", "2"

At 1.08 V the path 0101 (codes 0100 and 0101) fails at ss_cold and ss_hot with both drives, and at fs_cold with the bench's drive. The zero test from 0101 fails at ss_cold, ss_hot, tt_hot, fs_hot and sf_hot, because INT2 under 0101 peaks under 90% of VDD at 2 GHz, so the bench never finds a high phase to switch in. In the chain path 1001 (codes 0001, 1000 and 1001) also fails at ss_cold, where its OUT peaks at 79.65% of VDD, and at ss_hot it peaks at 97.45%. No other coarse path fails in the chain at 1.08 V. At 1.0 V ten of the eleven corners fail.

The two inverters of the swing deck hold IN high for 253.4 ps of each 2 GHz period at ss_cold and 252.5 ps at ss_hot, while the driving cell at 0010 holds it high for 242.7 and 245.1 ps (VDD/2 crossings under code 1001 in the sign-off run). Path 1001 drives INT2 through the slow gate of multiplexer 2 alone, and INT2 does not settle within a half period at ss, so a shorter high phase lowers OUT's peak. With V4 at 1.6/3.2 um the driving cell's high phase fell to 238.1 and 238.8 ps, and 1001 peaked at 57.12% of VDD at ss_cold and 86.44% at ss_hot, so it failed at ss_hot as well (``signoff sim`` of the swing bench at 1.08 V and every corner on commit d95f682, 2026-12-22). Every other corner passed every coarse path in that chain.

Slow gate fault
---------------

tests/faults/slow_tg_widened.patch widens both slow gates at their own 0.18 um channel by a second gate beside each (xt1sb and xt2sb, in the schematic and the layout script). xt1s and xt1sb are 0.84/1.42 um each and give 1070.7 ohm together, against 1072.8 ohm for the fast gate of multiplexer 1. xt2s and xt2sb are 1.4/2.3 um each and give 635.5 ohm, against 638.5 ohm for the two fast gates of multiplexer 2 (mean conductance as in ``make gate-ron``). The widened gates add their junctions to V1, INT1, V3 and INT2, as the specification's fault does. The sign-off run builds the patched cell and holds it to the span row, and the table gives the span of the patched cell in ps at the four corners with the least.

.. csv-table::
   :header: "Corner", "Rise, 1 GHz", "Fall, 1 GHz", "Rise, 2 GHz", "Fall, 2 GHz", "Unpatched least span"

   "ff_cold", "64.51", "69.25", "64.19", "68.87", "113.69"
   "fs_cold", "70.69", "84.77", "71.03", "86.02", "129.23"
   "ff_hot", "71.78", "72.45", "71.81", "72.42", "121.40"
   "tt_cold", "73.73", "82.58", "74.17", "83.57", "134.47"

The span row fails at these four corners and at tt (76.71 ps) and sf_cold (77.29 ps), so ``signoff run`` catches the fault in that row, with 64.19 ps at ff_cold. The plan's structure-span target of 65 ps at ff_cold is met on the rising edge (64.51 ps at 1 GHz and 64.19 ps at 2 GHz) and missed on the falling edge (69.25 ps at 1 GHz).

Crossings
---------

CI runs the delay bench at 1.2 V and 1.08 V only. At the two extreme corners both benches were also run outside CI at 1.08 V and 1.0 V with their 5 ps forms, with ``signoff sim signoff/delay_cell.toml delay swing --corner ss_cold,ff_hot --at vdd=1.08,1.0`` (run of 2026-12-21 on commit 38836b4, folder build/cross). That commit holds the cell and the delay and swing decks of this report, and the swing counts are those of the swing deck alone, because the chained deck came later. The delay figures are the greatest fastest_ps and the least span_ps over both edges.

.. csv-table::
   :header: "Corner and supply", "Fastest, 1 GHz (ps)", "Least span, 1 GHz (ps)", "2 GHz", "Coarse swaps", "Swing failing codes"

   "ss_cold, 1.08 V", "316.0", "229.4", "path 0101 stuck, span 0", "0 at 1 GHz, 1 and 2 at 2 GHz", "3"
   "ss_cold, 1.0 V", "408.0", "290.0", "six to eight codes stuck, span 0", "0 at 1 GHz, 3 at 2 GHz", "9"
   "ff_hot, 1.08 V", "185.7", "151.0", "every path swings, least span 140.0", "0", "0"
   "ff_hot, 1.0 V", "214.8", "174.1", "every path swings, least span 156.7", "0", "1"

At ss_cold the cell works at 1 GHz at both supplies and loses the slow paths at 2 GHz, as in the swing bench. At ff_hot every delay figure holds at both supplies, and at 1.0 V only the zero test from 0101 fails.

Power and area
--------------

Power at 1 GHz, the greatest over codes, is 255.9 uW at tt in the sign-off run, over the 200 uW of the stretch row power_1g. It was 145.2 uW before the resizing. Over the corners it lies between 249.8 and 276.3 uW. The bounding box of the resized cell is 48.31 by 18.0 um (869.6 um2), against 797.7 um2 before, the plan's 1500 um2 and the specification's 2000 um2.

Attempts
--------

The sizes were tuned on extracted copies of the cell, as the plan's Sizing section asks. The structure span is the span (or 0101 minus the fastest code) at ff_cold of a copy with both slow gates widened, rising and falling, in ps. Attempts 1 to 6 and 9 to 11 are tuning runs of 2026-12-21, of which attempt 5 also went through a full sign-off run. Attempt 7 is the sign-off run of commit ccfb1cd, whose cell is the present one, attempt 8 the delay bench at 1.08 V on that cell, and attempt 12 the sign-off run of commit e42637f with the chained swing deck run on commit d95f682, which holds the same cell. Attempts 9 to 11 ran the delay bench at 1.08 V at sf_cold, sf_hot, ss_cold, ss_hot, tt and fs_cold, and the falling gap is the least 1001 minus 0111 on the falling edge there.

.. csv-table::
   :header: "Attempt", "Change", "Structure span", "What broke"
   :widths: 6, 44, 14, 36

   "1", "Slow gates alone at 0.25 um (0.3/0.55 and 0.33/0.66 um), R1/R0 of 3.1 and 3.35, the rest as before", "151, 162", "structure span far over 65 ps, and a 1101 to 1001 gap of 14.8 ps at ff_cold rising"
   "2", "As 1, with V1 at 0.4/0.8, 0.8/1.6 and 1.6/3.2 um and V3 at 1.6/3.2 um", "118, 129", "gap down to 9.7 ps"
   "3", "Slow gates at 0.18 um in place of 0.25 um, at the same resistances", "99.5, 108.8 at 0.25 um, then 90.7, 97.1", "structure span still over 65 ps. The narrower widened gate adds less junction"
   "4", "Larger V1, V3 and output stage, weaker V2 and V4 to hold the fastest code near 190 ps", "72.8, 75.4", "1101 to 1001 gap down to 4 to 6 ps"
   "5", "Weak V0 (0.4 to 0.5 um, one finger, ten sizes), so that the order becomes 0111, 1101, 1001, 0101", "60 to 65", "V0 and INT1 do not settle at 2 GHz. 1001 is 26 ps faster at 2 GHz than at 1 GHz at tt, coarse_order fails at 2 GHz at tt_hot, fs and ss corners, rail_to_rail at fs_cold, fs_hot, tt_hot and sf_hot, and 1001 is the slowest code of the widened copy (span 93.5 ps at ff_cold, 1 GHz)"
   "6", "Both fast gates doubled", "not recorded", "the fastest code rose to 207 ps, though every path swings at tt and 1.08 V"
   "7", "V0 strong at 1.0/2.0 um in two fingers (commit ccfb1cd)", "64.2 to 69.3", "least coarse gap 1.4 ps, fastest code 190.7 ps, structure span over 65 ps on the falling edge"
   "8", "As 7, with the delay bench at 1.08 V", "64.2 to 69.3", "1001 passes 0111 on the falling edge at sf_cold (by 0.5 ps at 1 GHz and 4.6 ps at 2 GHz) and at 2 GHz at sf_hot (2.4 ps), ss_cold (16.9 ps) and ss_hot (1.1 ps)"
   "9", "V4 at 1.6/2.2 um", "not run", "falling gap at least 31.4 ps, but the fastest code at tt, 1.08 V slower (246.7 against 242.6 ps), because the wider nMOS loads V2 and the pMOS is unchanged"
   "10", "V4 at 2.0/4.0 um", "not run", "falling gap at least 36.4 ps and the fastest code at tt, 1.08 V at 229.0 ps. Not run at 1.2 V"
   "11", "V4 at 2.4/3.2 um", "66.6, 89.5", "falling gap at least 52.6 ps, but duty distortion at tt, 1.2 V of 5.81% against 4.30% with V4 at 1.6/3.2 um, more fine swaps and the structure span on the falling edge"
   "12", "V4 at 1.6/3.2 um (commit e42637f), left out", "72.0 to 79.4", "falling gap at least 24.7 ps at 1.08 V with the bench's drive, but in the chained swing deck path 1001 peaks at 86.44% of VDD at ss_hot and 57.12% at ss_cold, against 97.45% and 79.65%, so rail_to_rail loses three codes at ss_hot. A copy of the delay deck with the chained drive, run outside CI on 2026-12-22, still gave 1001 ahead of 0111 on the falling edge at 2 GHz at ss_cold (by 31.4 ps) and ss_hot (1.0 ps)"

In attempt 5 the 2 GHz gaps of the two edges summed to about 0 at ss_hot for every V0 size that was tried. Attempts 9 to 11 widened V4 too and were never run in a chain, so none of them is taken in place of attempt 12.

Not met
-------

These targets are not met on the cell of commit 2237dad, by the runs above:

* The coarse gaps of the plan's Sizing section, with 3.0 ps at tt between 1001 and 1101 against 15 ps, and 1.4 ps at 1.2 V (sf_hot, 0111 to 1001) against 10 ps.
* The structure span on the falling edge, 69.25 ps at ff_cold against 65 ps.
* The wiring budget on INT1, V3, INT2 and the fast path.
* The row rail_to_rail at six corners.
* The row coarse_order_low_supply at sf_cold, sf_hot, ss_cold and ss_hot, and the row span_low_supply at ss_cold and ss_hot.
* The stretch row power_1g, with 255.9 uW against 200 uW.
* The stretch row fine_order, with up to 3 fine swaps (fs_cold) and 16 of the 22 delay runs over 0.
* The stretch row low_supply at 1.0 V, at ten corners.

Bench step
----------

CI runs the delay and swing benches with a 10 ps step, as the sign-off run above did. ``make full-forms`` runs the same decks with the 5 ps step at tt and ss_cold and compares every figure with the last sign-off run, within 1 ps for a delay and 2% for any other figure. Its result is given in the report Sign-off run time.
