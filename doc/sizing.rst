Delay cell sizing
=================

The delay cell takes its span from two asymmetric multiplexers, as in the delay-cell paper (section II.B). In each multiplexer the slow transmission gate has 3.32 times the on-resistance of the fast gate (``make gate-ron``), and it is drawn with a 0.18 um channel against the 0.13 um channel of the fast gate. An edge that reaches INT1 or INT2 only through a slow gate is delayed by that gate's RC part, and the coarse codes step by it. The grid provider and the middle inverters add a part of the span that no gate width removes, which the plan's Sizing section calls the structure span. V1's two extra inverters and the INT1 to V3 stage, set against the V2 to V4 stage, make up that part.

The plan's Sizing section holds R1/R0 between 3.2 and 3.5 in each multiplexer, because at about 2.8 in multiplexer 2 code 0111 meets 1001, and at 4.2 path 0101 stops swinging at ss. It also holds the structure span at ff_cold to at most 65 ps with both slow gates widened, at their own channel length, to the resistance of the fast gates, so that the specification's widened-slow-gate fault fails the span row with room.

Every figure below names its run. Most come from the sign-off run of 2026-12-21 on commit e42637f (``signoff run signoff/delay_cell.toml``, six cores, benches at a 10 ps step) on the RC-extracted cell, called the sign-off run below.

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

``make gate-ron`` (bench/gate_ron.tcl) reads the gates from the schematic and gives the on-resistance of each by mean conductance, with 10 mV across the gate at 13 common-mode levels at tt, 27 C, and gates in parallel summed. It exits 1 when R1/R0 of a multiplexer lies outside 3.2 to 3.5, both ends included. On the schematic of commit e42637f (2026-12-21) both multiplexers pass:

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

``make wiring`` sums, for each net, every capacitor of the extracted netlist that touches it, and holds the delay-path nets against the budget of the plan's Sizing section. A capacitor between two nets of the fast path counts once in its total. On the cell of commit e42637f (2026-12-21) it exits with status 1, because INT1, V3, INT2 and the fast path are over the budget. The fast path is 13.1 fF past its limit. The column Before gives the two-row cell before the resizing, as recorded at commit 1f8f393 (``make wiring`` of 2026-12-21).

.. csv-table::
   :header: "Net", "Resized (fF)", "Before (fF)", "Budget (fF)"

   "IN", "5.741", "5.20", ""
   "V0", "3.608", "2.96", ""
   "V1A", "2.710", "1.89", ""
   "V1B", "3.198", "2.07", ""
   "V1", "2.479", "2.16", ""
   "V2", "2.512", "2.62", ""
   "INT1", "5.037", "4.17", "2.7"
   "V3", "3.484", "3.17", "2.7"
   "V4", "4.135", "2.29", ""
   "INT2", "6.417", "4.56", "2.7"
   "OB", "3.414", "2.29", ""
   "OUT", "1.704", "1.01", ""
   "fast path (IN, V2, V4, INT2, OB, OUT)", "21.089", "16.14", "8"

Before the resizing the devices' own terminals carried most of the wiring. The resized fast path joins two fast gates of multiplexer 2, wider inverters and a second output inverter of four fingers.

Corners
-------

The delay bench at 1.2 V in the sign-off run gives the figures below. Fastest is the greatest of the four figures of the fastest code (rising and falling, 1 GHz and 2 GHz), and least span is the least of the four spans. Least gap is the least adjacent coarse gap over both edges and both frequencies, and 1001 minus 0111 is the least of its four figures. Power is the greatest over codes at 1 GHz, and duty is the output duty distortion.

.. csv-table::
   :header: "Corner", "Fastest (ps)", "Least span (ps)", "Least gap (ps)", "1001 minus 0111 (ps)", "Power (uW)", "Duty (%)"

   "tt", "181.54", "143.86", "3.0", "32.8", "262.06", "4.30"
   "tt_cold", "179.24", "142.89", "2.8", "31.4", "260.29", "3.95"
   "tt_hot", "186.05", "146.19", "3.5", "31.8", "269.58", "3.69"
   "ff_cold", "142.61", "120.03", "2.6", "23.3", "267.56", "2.42"
   "ff_hot", "149.27", "127.31", "3.0", "24.4", "282.65", "2.49"
   "ss_cold", "222.08", "172.10", "2.9", "39.1", "255.10", "6.09"
   "ss_hot", "232.94", "168.73", "3.9", "37.0", "259.67", "7.14"
   "fs_cold", "179.70", "138.42", "2.8", "30.5", "259.65", "4.83"
   "fs_hot", "187.73", "142.93", "3.6", "31.4", "268.38", "4.47"
   "sf_cold", "178.39", "147.91", "2.5", "25.4", "260.65", "4.48"
   "sf_hot", "185.23", "150.34", "3.6", "25.5", "270.36", "4.60"

The fastest code at tt is 181.54 ps (rising, 1 GHz), which meets the specification's 200 ps row and the plan's 190 ps budget. The least span is 120.03 ps at ff_cold, against the specification's 80 ps and the plan's 92 ps. coarse_swaps is 0 at every corner and both frequencies.

At tt the code book bench/codebook.csv of commit e42637f gives 0111, 1001, 1101 and 0101 at 222.38, 258.21, 261.18 and 334.46 ps rising and 208.97, 243.33, 248.80 and 345.20 ps falling, which is the order of the paper's code book. The plan's gaps of at least 15 ps at tt and 10 ps at every corner are met between 0111 and 1001 and between 1101 and 0101, and not between 1001 and 1101. That gap is 3.0 ps at tt (rising, 1 GHz) and 2.5 ps at its least at 1.2 V (sf_cold, rising, 1 GHz).

The attempts found two causes. At R1/R0 of 3.3 the slow gate barely pulls INT1 back under 1101. V0 takes INT1 through the fast gate to the divider level of 0.77 VDD before V1 arrives, so the blending code 1101 is only about 0.11 R0 C slower than 1001 (attempt 4). A weak V0 lets V1 help INT1 under 1101 and gives the order 0111, 1101, 1001, 0101 with gaps over 15 ps at 1 GHz, but that order needs V0 and INT1 to settle, and they do not settle within a 2 GHz half period (attempt 5). The cell therefore keeps V0 strong and the paper's order with a narrow gap between 1001 and 1101.

Low supply
----------

The specification holds the span and the coarse order at 1.08 V as well, so the sign-off run also runs the delay bench at 1.08 V at every corner. The table uses the columns of section Corners.

.. csv-table::
   :header: "Corner", "Fastest (ps)", "Least span (ps)", "Least gap (ps)", "1001 minus 0111 (ps)", "coarse_swaps"

   "tt", "230.60", "158.17", "3.0", "36.6", "0"
   "tt_cold", "233.58", "163.47", "1.9", "34.3", "0"
   "tt_hot", "227.87", "164.17", "3.4", "34.2", "0"
   "ff_cold", "180.31", "147.28", "2.5", "27.5", "0"
   "ff_hot", "178.90", "146.89", "3.2", "28.4", "0"
   "ss_cold", "299.85", "0", "1.6", "38.6", "1"
   "ss_hot", "293.27", "0", "3.6", "34.6", "1"
   "fs_cold", "234.37", "128.12", "2.6", "42.2", "0"
   "fs_hot", "230.25", "150.58", "3.5", "40.2", "0"
   "sf_cold", "232.78", "186.81", "1.8", "24.7", "0"
   "sf_hot", "226.98", "178.79", "3.7", "25.4", "0"

At ss_cold and ss_hot path 0101 loses its 2 GHz passage, as in the row rail_to_rail. The bench then counts it as stuck, span_ps is 0 and its pair with 1101 counts as one swap on each edge at 2 GHz, so the rows span_low_supply and coarse_order_low_supply fail at those two corners only. Every other pair keeps the tt order, and the least gap at ss_cold is taken over the paths that pass.

The gap between 0111 and 1001 is set by V4. Under 0111 the fast gate of multiplexer 2 pulls INT2 from V4 while the slow gate still holds it from V3, which switches late, so 0111 crosses when V4 has won that contest. Under 1001 INT2 is driven through the slow gate alone and does not settle within a 2 GHz half period at sf and ss, 1.08 V, so its next edge starts early. With V4 at 1.1/2.2 um the nMOS of V4 lost the contest long enough at sf and ss for 1001 to pass 0111 on the falling edge (attempt 8). V4 at 1.6/3.2 um keeps 1001 behind 0111 on both edges at every corner and both frequencies, by at least 24.7 ps at 1.08 V and 23.3 ps at 1.2 V.

The delay bench drives IN through two inverters sized like the output stage. In a chained line IN comes from another delay cell, whose high phase at 2 GHz is shorter, and the gap is smaller. The section Chained drive gives those runs.

Chained drive
~~~~~~~~~~~~~

Outside CI the delay deck was also run with an extracted delay cell at code 0010 driving IN and a whole extracted cell as the load on OUT, every other code static, and with the transient lengthened from 6 ns to 6.6 ns, because the driving cell delays every IN edge by about 225 to 300 ps (run of 2026-12-22 on commit e42637f, ``signoff sim`` of that copy of the deck at 1.08 V). The table gives 1001 minus 0111 in ps.

.. csv-table::
   :header: "Corner, 1.08 V", "Rise, 1 GHz", "Fall, 1 GHz", "Rise, 2 GHz", "Fall, 2 GHz", "Other pairs out of order"

   "tt", "50.6", "42.5", "54.2", "34.7", "none"
   "sf_cold", "59.6", "30.8", "61.2", "22.5", "none"
   "sf_hot", "57.3", "32.0", "58.7", "23.1", "none"
   "ss_cold", "64.4", "55.3", "167.1", "-31.4", "1101 ahead of 1001 rising at 2 GHz (by 66.0 ps), path 0101 stuck at 2 GHz"
   "ss_hot", "62.9", "54.0", "90.0", "-1.0", "none"

At 2 GHz the driving cell holds IN high for 243.9 ps at tt and 237.0 ps at ss_cold, against 253.1 and 253.4 ps with the bench's drive (crossings of VDD/2 under code 1001), so the slow nodes of the driven cell, which do not settle within a half period at ss, start each edge from another level. 0111 stays ahead of 1001 at 1 GHz at every corner of the table and at 2 GHz at tt and sf. At ss_cold and ss_hot 1001 passes 0111 on the falling edge at 2 GHz in the chain, while with the bench's drive it stays 38.6 and 34.6 ps behind. At ss_hot path 0101 passes at 2 GHz in the chain, where it fails with the bench's drive.

Rail to rail at 1.08 V
----------------------

The swing bench of the sign-off run counts failing codes at 2 GHz, each failing path once for every code that decodes onto it, and code 0000 once when either zero test fails. The row rail_to_rail (1.08 V) is not met at six corners, and the stretch row low_supply (1.0 V) at ten. The columns marked before give the sign-off run of ``make check`` of 2026-12-21 on the two-row cell before the resizing.

.. csv-table::
   :header: "Corner", "1.08 V", "1.08 V before", "1.0 V", "1.0 V before"

   "tt", "0", "0", "3", "1"
   "tt_cold", "0", "0", "2", "1"
   "tt_hot", "1", "0", "3", "1"
   "ff_cold", "0", "0", "0", "0"
   "ff_hot", "0", "0", "1", "0"
   "ss_cold", "3", "5", "9", "10"
   "ss_hot", "3", "1", "8", "9"
   "fs_cold", "2", "0", "2", "8"
   "fs_hot", "1", "0", "3", "1"
   "sf_cold", "0", "0", "6", "9"
   "sf_hot", "1", "0", "1", "1"

At 1.08 V the path 0101 (codes 0100 and 0101) fails at ss_cold, ss_hot and fs_cold. The zero test from 0101 fails at ss_cold, ss_hot, tt_hot, fs_hot and sf_hot, because INT2 under 0101 peaks under 90% of VDD at 2 GHz, so the bench never finds a high phase to switch in. Before the resizing the paths 0111 and 1001 failed at ss_cold. With the bench's drive they now pass, but with a delay cell driving IN, as in a chained line, path 1001 still fails there. The row stays in the pending list with these counts. At 1.0 V ten of the eleven corners fail.

Slow gate fault
---------------

tests/faults/slow_tg_widened.patch widens both slow gates at their own 0.18 um channel by a second gate beside each (xt1sb and xt2sb, in the schematic and the layout script). xt1s and xt1sb are 0.84/1.42 um each and give 1070.7 ohm together, against 1072.8 ohm for the fast gate of multiplexer 1. xt2s and xt2sb are 1.4/2.3 um each and give 635.5 ohm, against 638.5 ohm for the two fast gates of multiplexer 2 (mean conductance as in ``make gate-ron``). The widened gates add their junctions to V1, INT1, V3 and INT2, as the specification's fault does. The sign-off run builds the patched cell and holds it to the span row, and the table gives the span of the patched cell in ps at the four corners with the least.

.. csv-table::
   :header: "Corner", "Rise, 1 GHz", "Fall, 1 GHz", "Rise, 2 GHz", "Fall, 2 GHz", "Unpatched least span"

   "ff_cold", "72.37", "79.44", "72.02", "78.97", "120.03"
   "ff_hot", "79.09", "83.59", "78.84", "83.29", "127.31"
   "tt_cold", "84.65", "96.24", "84.93", "96.40", "142.89"
   "tt", "87.70", "98.90", "87.75", "99.18", "143.86"

The span row fails at ff_cold and ff_hot, so ``signoff run`` catches the fault in that row, with 72.02 ps at ff_cold. At every other corner the patched span is at least 83.09 ps (fs_cold, rising, 1 GHz). The plan's structure-span target of 65 ps at ff_cold is missed on both edges, by 7.4 ps rising and 14.4 ps falling at 1 GHz.

Crossings
---------

CI runs the delay bench at 1.2 V and 1.08 V only. At the two extreme corners both benches were also run at 1.0 V outside CI, and at 1.08 V with the 5 ps step, with ``signoff sim signoff/delay_cell.toml delay swing --corner ss_cold,ff_hot --at vdd=1.08,1.0`` and the 5 ps forms of both benches (run of 2026-12-22 on commit e42637f, folder build/cross). The delay figures are the greatest fastest_ps and the least span_ps over both edges.

.. csv-table::
   :header: "Corner and supply", "Fastest, 1 GHz (ps)", "Least span, 1 GHz (ps)", "2 GHz", "Coarse swaps", "Swing failing codes"

   "ss_cold, 1.08 V", "299.7", "245.5", "path 0101 stuck, span 0", "0 at 1 GHz, 1 on each edge at 2 GHz", "3"
   "ss_cold, 1.0 V", "386.9", "310.0", "six to eight codes stuck, span 0", "0 at 1 GHz, 3 on each edge at 2 GHz", "9"
   "ff_hot, 1.08 V", "178.4", "158.1", "every path swings, least span 146.6", "0", "0"
   "ff_hot, 1.0 V", "206.4", "182.4", "every path swings, least span 163.9", "0", "1"

At ss_cold the cell works at 1 GHz at both supplies and loses the slow paths at 2 GHz, as in the swing bench. At ff_hot every delay figure holds at both supplies, and at 1.0 V only the zero test from 0101 fails.

Power and area
--------------

Power at 1 GHz, the greatest over codes, is 262.1 uW at tt in the sign-off run, over the 200 uW of the stretch row power_1g. It was 145.2 uW before the resizing. Over the corners it lies between 255.1 and 282.7 uW. The bounding box of the resized cell is 48.31 by 18.0 um (869.6 um2), against 797.7 um2 before, the plan's 1500 um2 and the specification's 2000 um2.

Attempts
--------

The sizes were tuned on extracted copies of the cell, as the plan's Sizing section asks. The structure span is the span (or 0101 minus the fastest code) at ff_cold of a copy with both slow gates widened, rising and falling, in ps. Attempts 1 to 6 and 9 to 11 are tuning runs of 2026-12-21, of which attempt 5 also went through a full sign-off run. Attempt 7 is the sign-off run of commit ccfb1cd, attempt 8 the delay bench at 1.08 V on that cell, and attempt 12 the sign-off run of commit e42637f. Attempts 9 to 11 ran the delay bench at 1.08 V at sf_cold, sf_hot, ss_cold, ss_hot, tt and fs_cold, and the falling gap is the least 1001 minus 0111 on the falling edge there.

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
   "11", "V4 at 2.4/3.2 um", "66.6, 89.5", "falling gap at least 52.6 ps, but duty distortion at tt, 1.2 V of 5.81% against 4.30%, more fine swaps and the structure span on the falling edge"
   "12", "V4 at 1.6/3.2 um (commit e42637f)", "72.0 to 79.4", "falling gap at least 24.7 ps at 1.08 V. The faster fastest code raises the structure span, and the fault stays caught 8 ps under the span row"

In attempt 5 the 2 GHz gaps of the two edges summed to about 0 at ss_hot for every V0 size that was tried.

Not met
-------

These targets are not met on the cell of commit e42637f, by the runs above:

* The coarse gap between 1001 and 1101 of the plan's Sizing section, with 3.0 ps at tt against 15 ps, 2.5 ps at 1.2 V (sf_cold) against 10 ps, and 1.6 ps at 1.08 V (ss_cold).
* The structure span, 72.0 ps rising and 79.4 ps falling at ff_cold against 65 ps.
* The wiring budget on INT1, V3, INT2 and the fast path.
* The row rail_to_rail at six corners, and the rows span_low_supply and coarse_order_low_supply at ss_cold and ss_hot, where path 0101 loses its 2 GHz passage at 1.08 V.
* The stretch row power_1g, with 262.1 uW against 200 uW.
* The stretch row fine_order, with up to 2 fine swaps and 34 of the 44 edge and frequency figures over 0.
* The stretch row low_supply at 1.0 V, at ten corners.

Bench step
----------

CI runs the delay and swing benches with a 10 ps step, as the sign-off run above did. ``make full-forms`` runs the same decks with the 5 ps step at tt and ss_cold and compares every figure with the last sign-off run, within 1 ps for a delay and 2% for any other figure. Its result is given in the report Sign-off run time.
