Delay cell sizing
=================

The delay cell is sized from equation system (2) of the delay-cell paper (section II.C). The paper treats every inverter as an ideal inverting delay and every conducting transmission gate as a resistor into the capacitance of INT1 or INT2. Each code then delays the edge by the pure delay of its inverters plus an RC part set by the gates that drive INT1 and INT2. The cell was first sized on the schematic alone, and then resized once the layout existed, because the wiring of the drawn cell slowed every node. The sizes below are those of xschem/delay_cell.sch and layout/delay_cell.tcl now, and each figure names the run that measured it with the kit's models.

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
     - V0, V2 and the three V1 inverters
     - the grid. V1's two extra inverters carry most of the span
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

``make gate-ron`` (bench/gate_ron.tcl) reads the sizes of the four gates from the schematic and gives the on-resistance of each by mean conductance, that is the number of levels over the summed conductance, with 10 mV across the gate at 13 common-mode levels from 0.005 to 1.185 V, at tt, 27 C. It exits 1 when R1/R0 of a multiplexer lies outside 3.2 to 3.5, both ends included. For the present sizes, R0 is 2.19 kohm in multiplexer 1 and 1.82 kohm in multiplexer 2, and R1 is 2.45 and 3.30 kohm, so R1/R0 is 1.12 and 1.82 (``make gate-ron`` on the commit "gate-ron reads the gate sizes from the schematic ..."). The earlier bench averaged resistance, and gave 3.19, 2.58, 3.51 and 4.76 kohm with ratios of 1.10 and 1.84. By that average the first sizes had R1 of 7.93 kohm in both and ratios of 2.48 and 3.07. Both gates of a multiplexer have 0.13 um channels, so the ratio tracks over the corners. The ratio is now below the band, because the slow gates had to grow to swing the wired nodes at 2 GHz, and the coarse gaps come from the later arrival of V1 and V3 more than from the gate ratio.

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
   * - xv0
     - V0
     - 0.6
     - 1.25
     - 0.13
     - 2
   * - xv1a
     - first V1 inverter
     - 0.3
     - 0.6
     - 0.13
     - 1
   * - xv1b
     - second V1 inverter
     - 0.6
     - 1.2
     - 0.13
     - 1
   * - xv1c
     - third V1 inverter
     - 0.8
     - 1.6
     - 0.13
     - 1
   * - xv2
     - V2
     - 0.8
     - 1.6
     - 0.13
     - 2
   * - xt1f
     - multiplexer 1, fast gate
     - 0.72
     - 1.2
     - 0.13
     - 1
   * - xt1s
     - multiplexer 1, slow gate
     - 0.6
     - 1.2
     - 0.13
     - 1
   * - xv3
     - V3
     - 0.8
     - 1.6
     - 0.13
     - 1
   * - xv4
     - V4
     - 1.0
     - 2.0
     - 0.13
     - 2
   * - xt2f
     - multiplexer 2, fast gate
     - 0.8
     - 1.6
     - 0.13
     - 1
   * - xt2s
     - multiplexer 2, slow gate
     - 0.45
     - 0.9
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
     - 1.2
     - 2.4
     - 0.13
     - 2
   * - xh1, xh2
     - hold devices on INT1 and INT2
     - 0.3
     -
     - 0.13
     - 1
   * - enable drivers
     - C2B, E2, C1B, E1, E3B, E3, E0B, E0
     - 1.6
     - 3.2
     - 0.13
     - 2
   * - decode inverters
     - C3B, C0B, ZA, ZB, HOLD1, HOLD2
     - 0.6
     - 1.2
     - 0.13
     - 1
   * - decode nand2
     - N3, E3N, N0A, N0B, E0N, NLO, HN1, HN2
     - 0.9
     - 0.9
     - 0.13
     - 1

The bench driver is a copy of xo1 and xo2, and the bench load is a copy of xv0, xv1a and xv2.

Extracted cell
--------------

The layout of layout/delay_cell.tcl is extracted by Magic with wiring resistance and capacitance, and every row of the specification is held on that netlist. The wiring nearly doubles the capacitance of the small nodes, so the sizes were changed once more after extraction. Each node of the delay path of the two-row cell carries between 1.0 and 5.3 fF of wiring.

Wiring
~~~~~~

``make wiring`` extracts the cell and sums, for each net, every capacitor of the extracted netlist that touches one of its pieces (``signoff extract`` and bench/wiring.tcl). A capacitor between two nets of the fast path counts once in its total. The report holds every net of the delay path against the layout budget: INT1, V3 and INT2 at most 2.7 fF each, and the fast path (IN, V2, V4, INT2, OB and OUT) at most 8 fF together. The table compares the one-row cell (``make wiring`` on commit "Power window allows ...", 2026-12-21) with the present two-row cell (``make wiring`` on this change, the same day).

.. list-table::
   :header-rows: 1

   * - Net
     - One row (fF)
     - Two rows (fF)
     - Budget (fF)
   * - IN
     - 4.60
     - 5.20
     -
   * - V0
     - 3.59
     - 2.96
     -
   * - V1A
     - 2.75
     - 1.89
     -
   * - V1B
     - 2.58
     - 2.07
     -
   * - V1
     - 3.36
     - 2.16
     -
   * - V2
     - 2.62
     - 2.62
     -
   * - INT1
     - 5.32
     - 4.17
     - 2.7
   * - V3
     - 5.05
     - 3.17
     - 2.7
   * - V4
     - 2.92
     - 2.29
     -
   * - INT2
     - 5.50
     - 4.56
     - 2.7
   * - OB
     - 2.50
     - 2.29
     -
   * - OUT
     - 1.14
     - 1.01
     -
   * - fast path together
     - 16.68
     - 16.14
     - 8

The two-row cell is over the budget on INT1, V3, INT2 and the fast path, and ``make wiring`` exits with status 1 on it. Two changes brought the slow nodes down by 17 to 37%. The Metal2 lines of different nets inside the primitives now run 0.72 um apart, centre to centre, against 0.41 to 0.51 um before: the gate lines of the inverter, nand2 and pull-down sit beside the diffusion, and the transmission gate's A and B leave on Metal1 arms with EN and ENB outside them. On the one-row cell alone this took the fast path from 16.68 to 15.16 fF, and wider spacings gave no more, because the longer Metal3 tracks ate the gain (0.82 um gave 15.16 fF, 0.92 um 15.29 fF). The two rows then shortened V1, INT1 and V3 but lengthened IN, which crosses the shared rail to reach V2.

What is left is mostly the devices' own terminals. An inverter of two fingers alone (inv_f2, ``signoff extract``) carries 1.51 fF of wiring on its input, 1.23 fF of it to the supplies through its gate poly and the Metal2 line over the rings, and a transmission gate carries 0.91 fF on each of A and B. The fast path joins five inverter inputs, two gate terminals, a hold drain and three drains, so it holds about 10 fF before any route is drawn, and the 8 fF budget cannot be met with these primitives.

The OUT figure was compared with a calculation from its drawn shapes (read from the GDS with KLayout) and the coefficients of the kit's Magic extraction rules. The calculation follows Magic's own model: area capacitance to the first conductor below, sidewall coupling as the coefficient over the spacing less the rule's offset to the nearest neighbour only, and the fringe of each edge shared between the substrate and the conductors beside it.

.. list-table::
   :header-rows: 1

   * - Part of OUT
     - Shape
     - Capacitance (aF)
   * - Metal3 to the right edge
     - 1.665 by 0.2 um, its end 0.43 um from OB's track, the ring Metal1 beside and below it
     - 143
   * - Metal2 drain line of xo2
     - 3.27 by 0.2 um, 2.02 um at 0.52 um from OB's gate line, 40.98 aF/um over (0.52 - 0.03) um for that part, fringe and area to Metal1 and the substrate
     - 434
   * - Metal1 drain strips
     - 0.21 by 0.43 and 0.21 by 0.94 um, 0.30 um from the source strips, 28.74 aF/um over (0.30 - 0.05) um, ends facing OB's gate bars
     - 409
   * - Drain diffusion
     - fringe of the neighbours' Metal1 onto it
     - 24
   * - Total
     -
     - 1009

The calculation gives 1009 aF against 1009 aF extracted (1.009 fF), and every part lies within 3% of a Magic run with OUT cut into its parts. A doubled or halved coefficient on any part over 1% of the net, or a lost Metal1, Metal2 or Metal3, would show. Because it copies Magic's split of the fringe, it does not test that model itself, and the simpler method of the first layout (the full perimeter coefficient on every edge) reads 8% high on the same shapes.

Fastest code
~~~~~~~~~~~~

The fastest code met the specification's row only after the layout and the sizes changed together. Each attempt below was measured with the delay bench at tt on the extracted netlist (``signoff sim signoff/delay_cell.toml delay --corner tt``, 2026-12-20). Fastest is the slower edge of the fastest code, and wiring is that of the fast path.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Fastest (ps)
     - Wiring (fF)
     - Other figures
   * - 1
     - First layout in a 7.4 um frame with the first sizes, cores at the outer ring edges, tracks packed at minimum space
     - 238.2
     - about 23
     - 0101 at 786 ps, the slow codes stuck at 2 GHz
   * - 2
     - Cores against the well boundary in the library, the fast-path nets keep the tracks beside them free
     - 205.2
     - 17.2
     - 0101 at 622 ps, two codes stuck at 2 GHz
   * - 3
     - Frame 9.0 um, every delay-path net keeps the tracks beside it free
     - 199.5
     - 16.5
     - meets the row; the swing bench counts 8 failing codes at ss_hot and 1.08 V
   * - 4
     - Resized for the wiring: V2 0.8/1.6, V4 1.0/2.0, second output inverter 1.2/2.4, V1 with 0.13 um channels, slow gates 0.45/0.9, V3 0.8/1.6
     - 189.6
     - 16.7
     - 0101 loses its first output pulse at ss_hot, 1.2 V and 2 GHz, so the delay bench counts it stuck
   * - 5
     - Second and third V1 inverters 0.6/1.2 and 0.8/1.6, slow gate of multiplexer 1 0.6/1.2 (present sizes)
     - 189.7
     - 16.7
     - every code passes at 1.2 V and 2 GHz at ss_hot, ss_cold and ff_cold
   * - 6
     - Enables driven by inverters and hold2 at five levels (2026-12-21), then two rows with the primitives' Metal2 lines 0.72 um apart (present layout, sign-off run of ``make check`` of 2026-12-21)
     - 181.8
     - 16.1
     - 189.0 ps on the one-row cell with the new decode

The sizes of attempts 4 and 5 were chosen in throwaway ngspice decks of the signal path with ideal enables, in which the extracted wiring of each node was lumped to ground, scaled by 0.7 on the fast path and 0.9 elsewhere. With those factors the decks matched the extracted fastest code within 3 ps and code 0101 within 2% at tt and ss_hot.

Delays at tt
~~~~~~~~~~~~

The table compares the present sizes on the schematic (``signoff sim signoff/delay_cell.toml delay --corner tt --schematic``, 2026-12-21) with the extracted two-row cell (``make codebook`` on it, the same day), at 1.2 V, 27 C and 1 GHz, in ps. The extracted figures are those of the code book bench/codebook.csv.

.. list-table::
   :header-rows: 1

   * - Code
     - Class
     - Schematic rise
     - Schematic fall
     - Extracted rise
     - Extracted fall
   * - 1010
     - fine
     - 146.77
     - 144.55
     - 181.76
     - 177.38
   * - 1110
     - fine
     - 146.70
     - 144.48
     - 183.01
     - 178.63
   * - 0010
     - fine
     - 147.59
     - 145.32
     - 185.05
     - 179.89
   * - 0110
     - fine
     - 147.59
     - 145.32
     - 185.11
     - 179.96
   * - 1011
     - fine
     - 153.92
     - 152.70
     - 192.83
     - 188.56
   * - 1111
     - fine
     - 168.78
     - 166.45
     - 206.91
     - 202.08
   * - 0111
     - coarse
     - 198.73
     - 189.96
     - 240.91
     - 229.47
   * - 1001
     - coarse
     - 212.14
     - 212.44
     - 277.46
     - 274.39
   * - 1101
     - coarse
     - 234.93
     - 235.28
     - 298.40
     - 296.21
   * - 0101
     - coarse
     - 280.82
     - 282.42
     - 355.25
     - 355.62

The wiring adds 35 ps to the fastest code and 74 ps to the slowest. The coarse order is the same on both, and the extracted gaps are 36.6, 20.9 and 56.9 ps on the rising edge. Code 1011 is 11 ps slower than 1010 on the extracted cell, because V3 arrives late through the slow gate and holds INT2 back, so the fine codes have a new order in the code book. On the schematic 1110 and 1010 lie within 0.1 ps of each other, and the code book's order is that of the extracted cell.

Decode
~~~~~~

The decode was redrawn on 2026-12-21 after two faults were found on the extracted cell. Aliased codes were not the same circuit (design review finding 22), and the hold of INT2 came late after a switch to 0000 (finding 16).

Every enable and complement that reaches a transmission gate is now the output of an inverter of 1.6/3.2 um in two fingers (C2B, E2, C1B, E1, E3B, E3, E0B and E0). E3 and E0 used to be nand2 outputs with 0.45 um pMOS, whose pull-up is one or two devices depending on the code, and the other six came from 0.3/0.45 um inverters. The channel of a conducting gate couples every edge onto its enables, so the old code book had each alias 0.3 to 1.6 ps off its path (1100 against 1101 by 1.62 ps falling, 0100 against 0101 by 1.59 ps falling). The driver size was chosen against a scratch copy of the extracted netlist in which each piece of the eight enable nets was held by 10 pF, with the delay deck at tt, 1.2 V. The table gives the greatest difference over every path, edge and frequency between the netlist as drawn and the held copy.

.. list-table::
   :header-rows: 1

   * - Enable drivers
     - Greatest cost against held enables (ps)
     - Run (2026-12-21)
   * - nand2 and 0.3/0.45 um inverters (commit "Eight-core CI time ...")
     - 6.4 on 0101 rising at 1 GHz, from finding 22
     - second simulation recorded in the design review
   * - 0.6/1.2 um inverters, one finger
     - 2.12 on 0101 rising at 2 GHz
     - ``signoff sim ... delay --corner tt`` and its held copy
   * - 1.2/2.4 and 1.8/3.6 um, widths scaled in the extracted netlist
     - 0.93 and 0.60 on 0101 rising at 2 GHz
     - scaled copies of the same deck
   * - 1.6/3.2 um in two fingers, present
     - 0.69 on 0101 rising at 2 GHz, under 0.6 ps on every other path
     - the ``make codebook`` run and its held copy

In the code book of the one-row cell every alias equalled its path within 0.001 ps at 1 GHz and 2 GHz, and in that of the present two-row cell within 0.006 ps. The sign-off runs print alias_spread_ps of 0.00 to 0.01 ps at every corner.

hold2 is true only at 0000, so it is now built as not (C3 or C2) and not (C1 or C0): N0A and NLO are the nand2 of the complemented pin pairs, ZA and ZB invert them, and HN2 and HOLD2 follow. This takes five gate levels from the pins, against eight before (C3B, N0A, N0B, E0, E0B, HN2 and HOLD2 after the pin inverter). Every other decode gate was enlarged at the same time, to 0.6/1.2 um inverters and 0.9/0.9 um nand2, because the decode drives tracks that run the length of the cell. The table times the zero test from 1011 at 1.08 V in a copy of the swing bench's zero run with the enables and HOLD2 probed, on the extracted cell of commit "Eight-core CI time ..." and on the present one (2026-12-21). Times are from the switch of C1 to the fall of E1 and E0 and the rise of HOLD2 through VDD/2, and OUT is its highest level from two periods after the switch, as the zero test reads it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: E1, E0, HOLD2 (ps)
     - Before: OUT (% of VDD)
     - Present: E1, E0, HOLD2 (ps)
     - Present: OUT (% of VDD)
   * - tt
     - 569, 407, 915
     - 0.9
     - 112, 385, 346
     - 0.0
   * - ff_cold
     - 437, 305, 711
     - 0.0
     - 87, 310, 270
     - 0.0
   * - ss_cold
     - 758, 546, 1230
     - 0.0
     - 146, 497, 435
     - 0.0
   * - ss_hot
     - 727, 534, 1183
     - 0.0
     - 142, 483, 437
     - 0.0
   * - fs_cold
     - 605, 394, 933
     - 3.9
     - 117, 391, 363
     - 0.0
   * - fs_hot
     - 574, 386, 911
     - 16.6
     - 114, 383, 373
     - 0.0
   * - sf_cold
     - 549, 445, 936
     - 0.1
     - 109, 394, 335
     - 0.0

The copy reproduces the sign-off figure of the old cell at fs_hot (16.6%). HOLD2 now rises within 500 ps of the switch at every corner and before the slow gate of multiplexer 2 opens, so INT2 no longer floats. The drivers were first tried alone, with the old decode gates and hold2 at eight levels, in a ``make check`` run of 2026-12-21. That cell failed the zero test at ss_cold, ss_hot and fs_cold at 1.08 V. Its fast gate of multiplexer 2 opened about 110 ps after the switch and its slow gate about 900 ps later at ss, so INT2 was left high when it floated, and HOLD2 came 1.1 ns after the switch.

In the two-row cell the decode of multiplexer 2 sits in the lower row beside it, and the swing bench switches to 0000 from 1011 (C1 set) and from 0101 (C1 clear). The same copy of the zero run, with the origin as a parameter, timed the present cell at 1.08 V at every corner (2026-12-21). From 1011 the fast gate of multiplexer 2 opens 60 to 99 ps after the switch, HOLD2 rises 298 to 496 ps after it and the slow gate opens 369 to 603 ps after it. From 0101 HOLD2 rises 295 to 383 ps after the switch and the slow gate opens 374 to 482 ps after it, at the nine corners where the bench finds a high phase of INT2 (section Rail to rail at 1.08 V gives the two ss corners). HOLD2 therefore asserts within one 2 GHz period of the first gate opening at every corner, and before the last gate opens, and OUT stays at 0.0% of VDD in every run.

The sign-off runs before and after the change compare as follows. Before is ``signoff sim signoff/delay_cell.toml delay swing`` on commit "Eight-core CI time ..." (2026-12-21), after is the sign-off run of ``make check`` on this change, the same day. Fastest is the slower edge of the fastest code at 1 GHz and 1.2 V, span is the least over both edges and frequencies, the gap is the least adjacent coarse gap over both edges at 1 GHz, and failing codes are those of the swing bench at 2 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest (ps)
     - Span (ps)
     - Least coarse gap (ps)
     - Failing at 1.08 V
     - Failing at 1.0 V
   * - tt
     - 189.7 / 189.0
     - 209.7 / 206.7
     - 28.5 / 27.7
     - 0 / 0
     - 5 / 4
   * - tt_cold
     - 187.3 / 186.3
     - 208.4 / 204.9
     - 27.7 / 27.1
     - 0 / 0
     - 8 / 8
   * - tt_hot
     - 193.1 / 192.9
     - 210.8 / 210.7
     - 29.2 / 28.7
     - 0 / 0
     - 2 / 0
   * - ff_cold
     - 147.3 / 146.7
     - 161.2 / 160.1
     - 22.0 / 21.9
     - 0 / 0
     - 0 / 0
   * - ff_hot
     - 153.1 / 153.2
     - 163.2 / 164.7
     - 23.0 / 23.5
     - 0 / 0
     - 0 / 0
   * - ss_cold
     - 234.9 / 233.3
     - 259.7 / 255.7
     - 34.5 / 33.4
     - 8 / 8
     - 12 / 12
   * - ss_hot
     - 244.2 / 243.4
     - 256.5 / 262.5
     - 37.0 / 35.8
     - 8 / 8
     - 9 / 9
   * - fs_cold
     - 187.7 / 187.0
     - 208.3 / 203.4
     - 27.9 / 26.5
     - 0 / 0
     - 8 / 8
   * - fs_hot
     - 194.8 / 194.9
     - 215.8 / 211.3
     - 29.6 / 28.2
     - 1 / 0
     - 7 / 4
   * - sf_cold
     - 185.9 / 184.8
     - 203.0 / 203.8
     - 27.5 / 28.0
     - 0 / 0
     - 8 / 8
   * - sf_hot
     - 191.8 / 191.3
     - 204.0 / 206.0
     - 28.7 / 29.5
     - 0 / 0
     - 9 / 8

The least span moved by -4.9 to +6.0 ps and the least coarse gap by -1.4 to +0.8 ps, because the slow codes lost up to 6 ps of enable bounce, and every row that was met is met with about the same room. The zero test now passes at every corner at 1.08 V, and at 1.0 V no corner counts more failing codes than before.

Corners
~~~~~~~

The figures below come from the sign-off run of ``make check`` of 2026-12-21 on the present two-row cell, delay bench at 1.2 V, on the extracted cell. Fastest is the slower edge of the fastest code at 1 GHz, span is the least over both edges and both frequencies, gaps are rising and falling at 1 GHz in ps, and power is the greatest over codes at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest (ps)
     - Span (ps)
     - 0111 to 1001
     - 1001 to 1101
     - 1101 to 0101
     - Least gap, 2 GHz
     - Power (uW)
   * - tt
     - 181.8 (1010)
     - 173.5
     - 36.5 / 44.9
     - 20.9 / 21.8
     - 56.9 / 59.4
     - 22.0
     - 145.2
   * - tt_cold
     - 179.2 (1010)
     - 172.3
     - 37.1 / 44.5
     - 20.4 / 21.1
     - 56.3 / 58.9
     - 21.3
     - 145.0
   * - tt_hot
     - 185.4 (1010)
     - 176.3
     - 39.2 / 41.8
     - 21.7 / 22.7
     - 58.0 / 60.6
     - 23.3
     - 147.0
   * - ff_cold
     - 141.1 (1010)
     - 135.3
     - 30.1 / 31.3
     - 16.8 / 17.1
     - 45.0 / 46.4
     - 17.1
     - 146.7
   * - ff_hot
     - 147.4 (1010)
     - 139.5
     - 33.0 / 28.6
     - 18.0 / 18.2
     - 46.5 / 48.4
     - 18.4
     - 150.9
   * - ss_cold
     - 224.2 (1010)
     - 216.9
     - 47.4 / 59.0
     - 24.6 / 25.9
     - 69.6 / 73.0
     - 31.1
     - 144.1
   * - ss_hot
     - 233.9 (1010)
     - 223.2
     - 50.1 / 56.1
     - 26.5 / 28.3
     - 72.6 / 75.9
     - 34.7
     - 144.7
   * - fs_cold
     - 179.8 (1010)
     - 171.2
     - 32.7 / 50.0
     - 20.1 / 21.1
     - 57.3 / 59.4
     - 21.3
     - 144.9
   * - fs_hot
     - 187.4 (1010)
     - 176.6
     - 35.7 / 46.6
     - 21.5 / 23.2
     - 59.6 / 61.4
     - 23.5
     - 146.8
   * - sf_cold
     - 177.7 (1010)
     - 172.7
     - 41.4 / 37.1
     - 20.8 / 21.4
     - 55.2 / 57.8
     - 21.4
     - 145.4
   * - sf_hot
     - 183.9 (1010)
     - 173.0
     - 43.3 / 34.9
     - 22.3 / 22.8
     - 56.4 / 59.7
     - 23.5
     - 147.5

Against the rows of the specification, on the extracted cell:

* The fastest code at tt is 181.8 ps (code 1010, rising), under the 200 ps row and the plan's 190 ps budget.
* The least span is 135.3 ps, at ff_cold, against at least 80 ps.
* coarse_swaps is 0 at every corner and both frequencies. The least adjacent coarse gap is 20.9 ps at tt (1001 to 1101, rising) and 16.8 ps anywhere (ff_cold), against the plan's 15 ps at tt and 10 ps at every corner.
* The area is 797.7 um2 (44.3 by 18.0 um), against 2000 um2 in the specification and 1500 um2 in the plan. The one-row cell of the same sizes was 674.1 um2 (74.9 by 9.0 um).
* fine_swaps is 0 at every corner, because the code book's fine order is measured on the same cell.
* Power at 1 GHz is at most 145.2 uW at tt and 150.9 uW at ff_hot, and duty distortion is at most 3.2% (ss_cold).
* alias_spread_ps, the alias 0100 against its path 0101, is at most 0.01 ps at every corner.


Rail to rail at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~

The specification's row rail_to_rail is not met. The sign-off run of ``make check`` on the present two-row cell (2026-12-21, ten paths, three settling periods, zero test from 1011 and from 0101) counts, at 1.08 V and 2 GHz, each failing path once for every code that decodes onto it, and code 0000 once when either zero test fails:

.. list-table::
   :header-rows: 1

   * - Corner
     - Failing codes
     - What fails
   * - ss_cold
     - 5
     - the paths 0111 (OUT reaches 64.7% of VDD) and 1001 (89.7%), and the zero test from 0101
   * - ss_hot
     - 1
     - the zero test from 0101
   * - the other nine corners
     - 0
     -

On the one-row cell the same row counted 8 codes at ss_cold and at ss_hot (the paths 1001, 1101, 0101 and 0111) in the sign-off run of ``make check`` of 2026-12-21 with the new decode. The two rows and the spacing of the primitives' lines brought every path through at ss_hot, where the least swing is now 94.2% of VDD, and left two at ss_cold.

The zero test from 0101 fails at both ss corners because of its own precondition. Under 0101, INT2 is driven only through the slow gate of multiplexer 2, and at ss and 2 GHz it peaks short of 90% of VDD, so the bench never finds a high phase of INT2 to switch in and the code never switches. The hold itself works there: a copy of the zero run with the switch forced at 1.1 ns, on the extracted cell at ss_cold and ss_hot, raised HOLD2 470 to 481 ps after the switch, before the slow gate opened (587 to 599 ps), and OUT stayed at 0.0% of VDD. The test keeps its 90% precondition, because a switch from a lower INT2 would test less.

The failing paths are those that reach INT2 through the slow gate of multiplexer 2 or blend two branches on one node. Two needs pull the slow gate of multiplexer 2 in opposite directions. Code 1001 reaches INT2 only through that gate, so it needs a strong gate to swing INT2. Code 0111 drives INT2 from V4 and, nearly half a period later, from V3 through the same gate, so it needs a weak gate to keep INT2 on V4's side of the threshold while the two fight. The sizes are those of the one-row cell, so that the wiring alone is measured here. The attempts below were each run with ``signoff sim signoff/delay_cell.toml swing --corner ss_cold`` and ``--corner ss_hot`` on the extracted cell, 2026-12-21, with the zero test from 1011 only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Layout
     - ss_cold, 1.08 V
     - ss_hot, 1.08 V
   * - 1
     - Two rows, primitives as in the one-row cell, V0 spanning the V1 chain to the fast gate of multiplexer 1
     - not run
     - 8 codes, least swing 53.0%
   * - 2
     - As 1, with the primitives' Metal2 lines 0.72 um apart
     - 4 codes: 0111 at 63.4%, 1001 at 83.9%
     - 0 codes, least swing 91.9%
   * - 3
     - As 2, with the V1 chain reversed so that V0 meets the fast gate beside it and V1 spans the row instead
     - 3 codes: 0111 at 35.7%, 1101
     - 3 codes, least swing 56.9%
   * - 4
     - As 2, with V3 moved beside the slow gate of multiplexer 2 across the rail and V0 keeping two free tracks on each side (present)
     - 4 codes: 0111 at 64.7%, 1001 at 89.7%
     - 0 codes, least swing 94.2%

Attempt 4 is the best and is the present layout. Code 0111 is the hardest, and no change of wiring tried moved it by more than a few percent. The probes that fixed the plan found every path swinging at ss with every net's wiring halved, and the present cell is at 63 to 83% of the one-row cell's wiring on V1, INT1, V3 and INT2 and 97% on the fast path, because the devices' own terminals carry most of it (section Wiring). Meeting the row now needs the multiplexers resized, as the architecture of the delay cell sets out in its section Sizing.

Low supply and crossings
~~~~~~~~~~~~~~~~~~~~~~~~

At 1.0 V, the stretch row low_supply, the sign-off run of ``make check`` on the present two-row cell (2026-12-21) counts 10 failing codes at ss_cold, 9 at ss_hot and sf_cold, 8 at fs_cold, 1 at tt, tt_cold, tt_hot, fs_hot and sf_hot, and none at ff_cold and ff_hot. At the five corners with 1 the paths all swing, and only the zero test from 0101 fails, because INT2 under 0101 stays under 90% of VDD at this supply. The one-row cell counted 12, 9, 8 and 8 at ss_cold, ss_hot, sf_cold and fs_cold, and 4 to 8 at tt, tt_cold and fs_hot. In the run of 2026-12-20, which still ran all fifteen codes on the first decode, aliased codes parted ways at this supply: at tt, codes 0001 and 1000 failed in the fourth period after the first edge while 1001 failed only in the third, and at fs_hot 0001 and 1000 passed while 1001 failed. The cause was the enable bounce of section Decode, which made each alias a slightly different circuit. With every enable driven by an inverter the aliases equal their paths within 0.01 ps at tt, so the ten paths stand for the fifteen codes. The delay bench was also run outside CI at the crossings of the specification's ranges on the one-row extracted cell with the new decode (``signoff sim signoff/delay_cell.toml delay --corner ss_cold --at vdd=1.08,1.0`` and the same at ff_hot, 2026-12-21). At ss_cold and 1.0 V that run found a fault in the measurement. The power window ended at the first rising IN crossing of the 2 GHz segment, which came 3 fs less than two periods after the second 1 GHz crossing, so the window held only one whole period and the post failed the run. The window now allows 0.1% of a period of slack, and ``make test-measure`` holds a case 0.5 ps early that passes and one 2 ps early that fails. The figures at ss_cold and 1.0 V below are those of the fixed post script on the same waveforms.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Fastest (ps)
     - Least span (ps)
     - Coarse swaps
     - Stuck codes
   * - ss_cold, 1.08 V
     - 316.2
     - 362.4 at 1 GHz, 0 at 2 GHz
     - 3 at 2 GHz
     - 8 at 2 GHz
   * - ss_cold, 1.0 V
     - 409.4
     - 475.6 at 1 GHz, 0 at 2 GHz
     - 3 at 2 GHz
     - 9 at 2 GHz
   * - ff_hot, 1.08 V
     - 183.9
     - 201.6
     - 0
     - 0
   * - ff_hot, 1.0 V
     - 213.3
     - 233.0
     - 0
     - 0

At ss_cold the cell works at 1 GHz at both supplies and loses the slow paths at 2 GHz, as in the swing bench. At ff_hot every figure holds at both supplies.

Slow gate fault
~~~~~~~~~~~~~~~

On the extracted cell, too, a wider slow gate does not bring the span under 80 ps. With the slow gates of both multiplexers at 1.2/2.4 um, twice and two and a half times their present widths, the span at ff_cold fell from 162.4 ps to 142.8 ps (``signoff sim signoff/delay_cell.toml delay --corner ff_cold`` on a patched copy of the schematic and the layout, 2026-12-20). The span comes from V1's two extra inverters and from V3, which no gate width removes, and a wider gate adds its own junction to INT1 and INT2. The fault therefore stays in the pending list.

First sizing on the schematic
-----------------------------

The first sizes were set on the schematic before the layout existed. They differed from the present ones in V1 (0.3/0.45 with 0.2 um channels in its first two inverters, and 0.45/0.9 in the third), V2 (0.6/1.25), V3 (0.45/0.9), V4 (0.8/1.6), both slow gates (0.3/0.5) and the second output inverter (1.0/2.0). The rest of this section records how they were found and what they measured on the schematic.

Sizing steps
~~~~~~~~~~~~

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
~~~~~~~~~~~~

With the first sizes, the code book was measured on the schematic (``signoff sim signoff/delay_cell.toml delay --corner tt --schematic``, 2026-12-20). The distinct paths were as below, in ps. The code book is now measured on the extracted cell.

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
~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~

The specification's fault widens the slow transmission gate until the span drops under 80 ps. On this cell, widening the slow gates raises the span, because most of the span comes from the two extra V1 inverters with their 0.2 um channels, and a wide slow gate only loads the small inverters that drive it. With both slow gates at 2.0/4.0 um (``signoff sim signoff/delay_cell.toml delay --corner ff_cold --schematic`` on a patched copy, 2026-12-20), the span at ff_cold rose from between 147.9 and 151.6 ps to between 183.9 and 194.1 ps. In the throwaway decks of the sizing steps, slow gates of 0.72/1.2, 1.2/2.0 and 2.0/4.0 gave spans of 182, 199 and 250 ps at tt and 143, 156 and 196 ps at ff_cold. No widening drops the span under 80 ps, so the fault is not built, and it stays in the pending list with this reason.
