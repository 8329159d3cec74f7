Delay cell sizing
=================

The delay cell is sized from equation system (2) of the delay-cell paper (section II.C). The paper treats every inverter as an ideal inverting delay and every conducting transmission gate as a resistor into the capacitance of INT1 or INT2. Each code then delays the edge by the pure delay of its inverters plus an RC part set by the gates that drive INT1 and INT2. The sizes below are those of xschem/delay_cell.sch, and the figures were measured on that schematic with the kit's models.

Equations
---------

With C[3:0] as the paper's control bits, equation system (2) reads, in the cell's net names:

.. code-block:: text

   V0 = -IN delayed by tau0          V1 = -IN delayed by 3 tau0       V2 = -IN delayed by tau0
   INT1 (C3/R0 + C2/R1 + sC) = C3 V0/R0 + C2 V1/R1
   V3 = -INT1 delayed by tau3        V4 = -V2 delayed by tau3
   INT2 (C1/R0 + C0/R1 + sC) = C1 V4/R0 + C0 V3/R1
   OUT = INT2 delayed by tau3 + tau5

For a single gate into a node the step response is one RC pole, so the half crossing comes ln 2 RC after the pure delay. Code 0010 (Table I, code 5) crosses at tau0 + 2 tau3 + tau5 + 0.69 R0 C, which is the fastest path. Code 0101 takes V1 and both slow gates, 3 tau0 + 2 tau3 + tau5 and two R1 C poles. The blending codes drive one node from both gates, and the later branch holds the node at the divider level R1/(R0 + R1) of its swing until it switches. That contention sets the distance between codes 0111 and 1001 and between 1001 and 1101.

Each term maps onto a group of devices:

.. list-table::
   :header-rows: 1

   * - Term
     - Devices
     - What it sets
   * - tau0
     - V0 and V2, equal in size, and the three V1 inverters
     - the grid. V1's first two inverters have 0.2 um channels, so V1 is slower than 3 tau0 and carries most of the span
   * - tau3
     - V3, V4 and the first output inverter
     - the middle of every path
   * - tau5
     - the second output inverter into one cell input
     - the edge at OUT
   * - R0
     - the fast gate of each multiplexer
     - the fastest code, and the divider level of the blending codes
   * - R1
     - the slow gate of each multiplexer
     - the coarse steps, and the settling of INT1 and INT2 at 2 GHz
   * - C
     - the gates, drains and hold device on INT1 and INT2
     - every RC part

``make gate-ron`` measures the mean on-resistance of each gate over a common-mode sweep from 0 to 1.2 V at tt, 27 C (bench/gate_ron.sp, run on 2026-12-20). R0 is 3.19 kohm in multiplexer 1 and 2.58 kohm in multiplexer 2, and R1 is 7.93 kohm in both, so R1/R0 is 2.48 in multiplexer 1 and 3.07 in multiplexer 2. Both gates of a multiplexer have 0.13 um channels, so the ratio tracks over the corners.

Sizes
-----

Widths are totals over the fingers, in um. Every size can be drawn by the layout library, whose smallest finger is 0.3 um wide.

.. list-table::
   :header-rows: 1

   * - Instance
     - Function
     - wn
     - wp
     - l
     - Fingers
   * - xv0, xv2
     - V0 and V2
     - 0.6
     - 1.25
     - 0.13
     - 2
   * - xv1a, xv1b
     - first two V1 inverters
     - 0.3
     - 0.45
     - 0.2
     - 1
   * - xv1c
     - third V1 inverter
     - 0.45
     - 0.9
     - 0.13
     - 1
   * - xt1f
     - multiplexer 1, fast gate
     - 0.72
     - 1.2
     - 0.13
     - 1
   * - xt1s, xt2s
     - slow gates
     - 0.3
     - 0.5
     - 0.13
     - 1
   * - xv3
     - V3
     - 0.45
     - 0.9
     - 0.13
     - 1
   * - xv4
     - V4
     - 0.8
     - 1.6
     - 0.13
     - 2
   * - xt2f
     - multiplexer 2, fast gate
     - 0.8
     - 1.6
     - 0.13
     - 1
   * - xo1
     - first output inverter
     - 0.6
     - 1.2
     - 0.13
     - 2
   * - xo2
     - second output inverter
     - 1.0
     - 2.0
     - 0.13
     - 2
   * - xh1, xh2
     - hold devices on INT1 and INT2
     - 0.3
     -
     - 0.13
     - 1
   * - decode inverters
     - C3B to C0B, E2, E1, E3B, E0B, HOLD1, HOLD2
     - 0.3
     - 0.45
     - 0.13
     - 1
   * - decode nand2
     - N3, E3, N0A, N0B, E0, HN1, HN2
     - 0.45
     - 0.45
     - 0.13
     - 1

The bench driver is a copy of xo1 and xo2, and the bench load is a copy of xv0, xv1a and xv2.

Sizing steps
------------

The steps were run on 2026-12-20 with throwaway ngspice decks of the signal path, in which ideal sources stood in for the decode, at 1 GHz. The scripts are not kept in the repository. Fastest is the slower edge of the fastest code at tt, and a gap is the delay of a coarse code minus that of the coarse code before it in the code book's order.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Figures that moved
   * - 1
     - First sizes: V0 and V2 0.3/0.6, V4 0.6/1.2, fast gates 0.72/1.2, slow gates 0.3/0.5, output stage 0.6/1.2 and 1.0/2.0, one finger each
     - fastest 176.2 ps rising, 170.2 ps falling; span 166 ps; coarse gaps 30.1, 23.5 and 63.1 ps rising
   * - 2
     - Fast path swept (V2 0.5/1.0, V4 0.8/1.6), then V2's nMOS to 0.6 and the mux 2 fast gate to 0.6/1.2
     - fastest 163.6 ps rising, 163.8 ps falling
   * - 3
     - Two fingers on V0, V2, V4 and both output inverters, which halves their drain area
     - fastest 145.1 ps rising, 149.1 ps falling; span 189 ps; but the 0111 to 1001 gap fell to 15.3 ps rising at tt and 11.5 ps at fs_cold
   * - 4
     - Fast gate of multiplexer 2 to 0.8/1.6 (R1/R0 from 2.7 to 3.1)
     - 0111 to 1001 gap 29.2 ps rising at tt and 25.2 ps at fs_cold; fastest 0.8 ps slower
   * - 5
     - pMOS of V0 and V2 from 1.0 to 1.25
     - lowest high level of INT2 at ss_hot, 1.08 V, 2 GHz from 80% to 85% of VDD; fastest 148.2 ps

Some levers were tried and rejected, because each cost more than it gave:

* A slow gate of 0.45/0.75 in multiplexer 2 with a fast gate of 1.0/2.0 narrowed the 0111 to 1001 gap to 17.5 ps at tt and left INT2 at 85%.
* V3 at 0.6/1.2 narrowed the same gap to 2.4 ps at tt.
* V1 channels of 0.17 um lifted INT2 to 90% but narrowed the gap to 9.1 ps.
* V1 channels of 0.25 um widened the span to 213 ps but narrowed the 0111 to 1001 gap to 7.9 ps.

Delays at tt
------------

The code book bench/codebook.csv holds every code's delay at tt, 1.2 V, 27 C, 1 GHz, measured on the schematic by ``make codebook`` (``signoff sim signoff/delay_cell.toml delay --corner tt --schematic``, 2026-12-20). The distinct paths are listed below, in ps.

.. list-table::
   :header-rows: 1

   * - Code
     - Class
     - Rise
     - Fall
   * - 1110
     - fine
     - 149.49
     - 147.52
   * - 1011
     - fine
     - 148.86
     - 148.16
   * - 1010
     - fine
     - 149.60
     - 147.63
   * - 0010
     - fine
     - 150.45
     - 148.45
   * - 1111
     - fine
     - 157.17
     - 157.59
   * - 0111
     - coarse
     - 195.39
     - 180.16
   * - 1001
     - coarse
     - 222.49
     - 216.60
   * - 1101
     - coarse
     - 250.67
     - 251.17
   * - 0101
     - coarse
     - 343.98
     - 338.38

Codes 0010, 0110, 1010 and 1110 all enable only the fast gate of multiplexer 2, so INT1 never reaches OUT and the four delays lie within 1 ps of each other. Their order in the code book is fixed by less than a picosecond, so the stretch row fine_order counts one or two swaps at every corner.

Corners
-------

The figures below come from the sign-off run of 2026-12-20 (``signoff run signoff/delay_cell.toml``), delay bench at 1.2 V, on the schematic. Gaps are given as rising and falling, in ps, and power is the greatest over codes at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest, 1 GHz
     - Span, 1 GHz
     - 0111 to 1001
     - 1001 to 1101
     - 1101 to 0101
     - Least gap, 2 GHz
     - Power (uW)
   * - tt
     - 148.9 (1011)
     - 191.6
     - 27.1 / 36.4
     - 28.2 / 34.6
     - 93.3 / 87.2
     - 26.9
     - 95.6
   * - tt_cold
     - 146.6 (1011)
     - 185.0
     - 29.2 / 36.2
     - 26.2 / 31.5
     - 88.7 / 83.9
     - 25.9
     - 94.5
   * - tt_hot
     - 152.5 (1011)
     - 200.9
     - 28.9 / 34.8
     - 32.1 / 36.9
     - 98.9 / 93.5
     - 28.3
     - 98.2
   * - ff_cold
     - 117.7 (0011)
     - 148.2
     - 22.1 / 24.7
     - 23.4 / 26.2
     - 72.4 / 67.7
     - 22.0
     - 98.0
   * - ff_hot
     - 123.4 (0011)
     - 163.4
     - 23.9 / 22.8
     - 29.3 / 30.2
     - 80.9 / 77.6
     - 22.6
     - 103.5
   * - ss_cold
     - 180.9 (1011)
     - 229.2
     - 40.3 / 49.4
     - 29.9 / 36.6
     - 107.2 / 103.6
     - 28.1
     - 91.8
   * - ss_hot
     - 189.8 (1110)
     - 248.6
     - 39.2 / 47.5
     - 36.8 / 43.3
     - 119.6 / 114.6
     - 33.4
     - 94.2
   * - fs_cold
     - 146.3 (1011)
     - 184.5
     - 24.2 / 39.0
     - 24.8 / 32.4
     - 89.3 / 82.6
     - 24.1
     - 94.3
   * - fs_hot
     - 153.4 (1011)
     - 202.1
     - 24.4 / 37.3
     - 30.9 / 38.3
     - 101.1 / 92.6
     - 24.1
     - 98.0
   * - sf_cold
     - 146.6 (1011)
     - 184.3
     - 33.0 / 30.4
     - 28.1 / 30.2
     - 86.9 / 84.9
     - 27.9
     - 94.9
   * - sf_hot
     - 152.1 (1110)
     - 199.2
     - 32.9 / 28.9
     - 34.4 / 34.9
     - 95.5 / 94.7
     - 27.9
     - 98.6

Fastest is the slower of the two edges of the fastest code, and span is the smaller of the two edges' spans. At 2 GHz the fastest code at tt is 148.9 ps and the span is 189.7 ps. Against the sizing targets:

* The fastest code at tt is 148.9 ps, under the 170 ps target for the schematic, which leaves about 40 ps for the wiring of the layout.
* The least span is 147.9 ps, at ff_cold and 2 GHz, and the span at tt is 191.6 ps at 1 GHz.
* Every adjacent coarse pair is at least 26.9 ps apart at tt and at least 22.0 ps apart at every corner, against 15 ps and 10 ps.
* Every code passes rail to rail at 2 GHz and 1.08 V at every corner, and code 0000 holds OUT at 0% of VDD after the switch (swing bench, same run).
* Power at 1 GHz is at most 95.6 uW at tt (code 0111, where V3 fights V4 through the slow gate) and 103.5 uW at ff_hot.
* Output duty distortion is at most 3.7% over the corners, and 2.7% at tt.

Not met at the plan's level is the settling of the slow nodes at ss and 1.08 V. In the throwaway decks of step 5, INT2 of the codes that drive it only through the slow gate (0100, 0101, 1100, 1101) swung between about 15% and 85% of VDD at ss_hot, 1.08 V, 2 GHz, against the plan's full 10 to 90% within 200 ps. OUT is restored to the rails there at every corner. A stronger slow gate or V3 settles INT2 but closes the 0111 to 1001 gap, as the rejected levers above show.

Low supply and slow corners
---------------------------

At 1.0 V, the stretch row low_supply, codes that reach INT2 only through the slow gate stop swinging at 2 GHz at ss. The sign-off run of 2026-12-20 counts 7 failing codes at ss_cold and 6 at ss_hot, and none at the other nine corners.

The delay bench was also run once outside CI at the crossings of the specification's ranges (``signoff sim signoff/delay_cell.toml delay --corner ss_cold --schematic --at vdd=1.08,1.0`` and the same at ff_hot, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Fastest (ps)
     - Least span (ps)
     - Coarse swaps
     - Stuck codes
   * - ss_cold, 1.08 V
     - 244.8
     - 286.2
     - 0
     - 0
   * - ss_cold, 1.0 V
     - 316.8
     - 0 at 2 GHz, 395.9 at 1 GHz
     - 3 at 2 GHz
     - 7 at 2 GHz
   * - ff_hot, 1.08 V
     - 148.0
     - 193.2
     - 0
     - 0
   * - ff_hot, 1.0 V
     - 171.2
     - 219.0
     - 0
     - 0

At ss_cold and 1.0 V the cell works at 1 GHz but loses the slow-gate codes at 2 GHz, which is the low_supply stretch row that every CI run prints.

Slow gate fault
---------------

The specification's fault widens the slow transmission gate until the span drops under 80 ps. On this cell, widening the slow gates raises the span, because most of the span comes from the two extra V1 inverters with their 0.2 um channels, and a wide slow gate only loads the small inverters that drive it. With both slow gates at 2.0/4.0 um (``signoff sim signoff/delay_cell.toml delay --corner ff_cold --schematic`` on a patched copy, 2026-12-20), the span at ff_cold rose from between 147.9 and 151.6 ps to between 183.9 and 194.1 ps. In the throwaway decks of the sizing steps, slow gates of 0.72/1.2, 1.2/2.0 and 2.0/4.0 gave spans of 182, 199 and 250 ps at tt and 143, 156 and 196 ps at ff_cold. No widening drops the span under 80 ps, so the fault is not built, and it stays in the pending list with this reason.
