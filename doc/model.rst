Delay model
===========

model/delay_model.tcl holds equation system (2) of the delay-cell paper (section II.C) in Tcl. Every inverter is an ideal delay with a gain of -1, every conducting transmission gate is a resistor, and INT1 and INT2 each carry a capacitance to ground. In the cell's net names the system reads:

.. code-block:: text

   V0 = -IN delayed by tau0          V1 = -IN delayed by 3 tau0       V2 = -IN delayed by tau0
   INT1 (C3/R0 + C2/R1 + sC) = C3 V0/R0 + C2 V1/R1
   V3 = -INT1 delayed by tau3        V4 = -V2 delayed by tau3
   INT2 (C1/R0 + C0/R1 + sC) = C1 V4/R0 + C0 V3/R1
   OUT = INT2 delayed by tau3 + tau5

The model solves the system in closed form. OUT/IN is a sum of at most three terms, each a weight, a pure delay and one or two poles. One term is V4 through the fast gate of multiplexer 2, and the others are V3 through its slow gate, with V0 or V1 behind multiplexer 1. The unit-step response is the sum of the terms' one-pole and two-pole step responses, and the half crossing is found by bisection to 1e-9 ps, because every weight is positive and the response rises monotonically.

A code is taken either raw, as the paper's bits C[3:0] that enable the gates directly, or decoded, through the cell's control logic into the enables e3 to e0. A node whose two gates are both off is undriven and stays at zero, as the hold devices keep it in the cell. Raw codes 0000, 0001, 0100, 1000 and 1100 therefore block, and raw 0011 settles at R1/(R0 + R1) of the step. Decoded, only 0000 blocks.

Using the model
---------------

You source model/delay_model.tcl and pass a parameter dictionary in ps, ohm and fF. The six values of the paper (tau0, tau3, tau5, r0, r1, c) are required. r0_mux1, r0_mux2, r1_mux1, r1_mux2, c_int1 and c_int2 give one multiplexer or node its own value and default to the shared one. A missing, unknown, empty or negative value, a code that is not four bits and a mode other than raw or decoded are refused with an error.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Result
   * - ``delay_model::transfer code parameters ?mode?``
     - the transfer function as terms {weight delay poles}, OUT/IN = sum of weight exp(-s delay) / prod(1 + s pole)
   * - ``delay_model::step code parameters t ?mode?``
     - OUT at time t after a unit step at IN
   * - ``delay_model::response code parameters times ?mode?``
     - OUT at each time of a list
   * - ``delay_model::crossing code parameters ?mode?``
     - the half-crossing time in ps, empty when OUT never reaches one half
   * - ``delay_model::onset code parameters ?mode?``
     - the pure delay of the earliest path, tau0 + 2 tau3 + tau5 or 3 tau0 + 2 tau3 + tau5
   * - ``delay_model::decode code``
     - the enables e3e2e1e0 of the cell's control logic
   * - ``delay_model::describe code parameters ?mode?``
     - the transfer function as text

.. code-block:: tcl

   source model/delay_model.tcl
   set table1 {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 1}
   delay_model::crossing 1001 $table1          ;# 50.0895
   delay_model::describe 1001 $table1          ;# 1 exp(-49 s) / (1 + 0.6 s)(1 + 0.7 s)

Table I
-------

tests/test_model.tcl writes out the closed forms A(t), B(t) and C(t) of Table I and compares them with the model for codes 5, 7 and 9 (C[3:0] = 0010, 1001 and 0101) with tau0 = 11 ps, tau3 = 12 ps, tau5 = 14 ps, R0 = 600 ohm, R1 = 700 ohm and C = 1 fF. The comparison covers 1001 time points from 40 to 90 ps. Both sides evaluate the same functions in double precision, the model from its partial fractions, so they may differ by rounding only. The test allows 1e-9 of the step, far under the 1e-3 that a 0.1% change of C makes near the crossing. The largest difference was 1.2e-15 (code 7) in make check-model of 2026-12-20. The half crossings must agree within 1e-6 ps.

.. list-table:: Half crossings at the Table I values (make check-model of 2026-12-20)
   :header-rows: 1

   * - Table I code
     - C[3:0]
     - Pure delay (ps)
     - Model (ps)
     - Ideal ngspice deck (ps)
     - RC part, model / ngspice (ps)
   * - 5, A(t)
     - 0010
     - 49
     - 49.4159
     - 49.4168
     - 0.4159 / 0.4168
   * - 7, B(t)
     - 1001
     - 49
     - 50.0895
     - 50.0900
     - 1.0895 / 1.0900
   * - 9, C(t)
     - 0101
     - 71
     - 72.1748
     - 72.1750
     - 1.1748 / 1.1750

Code 5 also matches the hand value 49 + 0.6 ln 2 = 49.4159 ps.

Ideal ngspice check
-------------------

model/ideal.sp is the same system in ngspice, built from nothing in the kit. Each inverter is a unity buffer, a lossless transmission line of the stage's delay with a matched end, and a source of gain -1, so that neither the line nor the gates load a node. A gate is its resistance when enabled and 1e15 ohm when not, and hold1 and hold2 tie an undriven INT1 or INT2 to ground through 1 kohm. V1 is one stage of 3 tau0, as the paper writes it.

``make check-model`` runs model/check_model.tcl, which writes one deck for each parameter set into build/model/check/, with one instance of the cell for each of the sixteen enable patterns. It runs ngspice once per set with one thread, measures the peak of every OUT and, where OUT reaches one half, its crossing from the input's half point. The input rises in 0.1 ps, because the transmission lines smear a sharper step over one time step. Every code is then compared raw and decoded with the model, 96 cases in all:

* A code that crosses must cross in ngspice too, its crossing time must lie within 10% of ngspice's, and so must its RC part, the crossing time less the pure delay of its earliest path. The RC part is needed because at the Table I values R0 C is 0.6 ps against 49 ps of pure delay, so the crossing time alone would pass a model without any R or C.
* A code that blocks must keep OUT under 10% of the step in ngspice. This holds 0000, raw and decoded, and the four other blocking raw codes.
* The check fails on a missing deck, on ngspice missing or exiting with an error, on any line of its output that reports an error, a warning or an ignored line, on a measure line that does not parse or has an empty number, and on a code without a peak or with a crossing that does not match its peak. ngspice exits 0 after an ignored element line, so its output is read line by line.

It prints a PASS or FAIL line for each case, the worst difference of each kind and a last line, ``check-model PASS`` or ``check-model FAIL``, and exits 1 on any failure. The model's own tests (tests/test_model.tcl) run after it in the same target.

.. list-table:: Ideal check (make check-model of 2026-12-20)
   :header-rows: 1

   * - Set
     - Values
     - Worst crossing difference
     - Worst RC part difference
   * - table1
     - Table I
     - 0.00%
     - 0.26% (raw 1111)
   * - table1_c20
     - Table I with C = 20 fF
     - 0.04% (raw 0010)
     - 0.27% (raw 0010)
   * - unequal
     - R0 4.0 and 2.5 kohm, R1 9.0 and 8.0 kohm, C 5 and 7 fF, for multiplexers 1 and 2
     - 0.13% (raw 0101)
     - 0.53% (raw 1111)

Every blocking case kept OUT at 0.0% of the step. The check took 4.7 s and the whole target, with the tests and the refit of the committed code book, 21 s on 2026-12-20. Two deliberate test bugs in tests/faults/ must fail the check, and both did on patched copies on 2026-12-20 with 78 of 96 cases failing:

.. list-table::
   :header-rows: 1

   * - Patch
     - Bug
     - What the check prints
   * - model_pure_delay.patch
     - every path steps at its pure delay, with no R or C
     - RC part 0.0000 ps in each of the 78 cases that cross
   * - model_double_c.patch
     - every time constant uses twice the capacitance
     - RC parts from 53% to 101% above ngspice's, about 100% where one path sets the crossing

Refit to the cell
-----------------

``make refit`` runs model/refit.tcl on the committed code book and on the extracted netlist of the delay cell, build/extracted/delay_cell.spice. The target first runs ``signoff extract signoff/delay_cell.toml delay_cell`` whenever the cell's GDS or schematic netlist is newer than that netlist. ``make codebook`` measures the code book on the same extracted cell at tt, so the delays and the capacitances come from one layout. You can pass another code book with ``--codebook`` and another netlist with ``--netlist``, such as the schematic netlist build/xschem/delay_cell.spice. The fit uses the mean of the rise and fall delays of each of the fifteen non-zero codes, each code weighted equally, because the ideal model has no edge of its own. The crossings are those of the decoded codes.

The code book was measured again on 2026-12-21, after every enable of the cell came to be driven by an inverter (report Delay cell sizing, section Decode). ``make refit`` on it gives, in the cell form, tau0 = 60.41 ps, 2 tau3 + tau5 = 86.82 ps, R0 of 10.08 and 6.39 kohm, R1 of 7.02 kohm and an rms residual of 4.98 ps, with 10.93 and 10.53 fF on INT1 and INT2. Every figure lies within 1% of the run of 2026-12-20 that the tables below give, and the fast gate of multiplexer 1 remains the listed miss. The committed code book is now that of the two-row cell (``make codebook``, 2026-12-21), whose INT1 and INT2 carry 9.78 and 9.58 fF. On it the cell form gives tau0 = 50.06 ps, 2 tau3 + tau5 = 93.53 ps, R0 of 9.61 and 6.13 kohm, R1 of 6.82 kohm and an rms residual of 3.54 ps (``make check-model`` in the CI run of commit "Review section on the own checks ..."). The fast gate of multiplexer 1 stays the listed miss at 1.36 times gate-ron and driver, and the other three gates agree within 30%.

R and C enter the crossings only as products, and tau3 and tau5 only as 2 tau3 + tau5, written late below. The fit is a Levenberg-Marquardt least-squares fit in three forms:

* The paper form fits tau0, late, R0 C and R1 C, one value for both multiplexers.
* The cell form fits tau0, late, R0 of each multiplexer and one R1, with the capacitances of INT1 and INT2 taken from the netlist.
* The separate form fits R1 of each multiplexer as well.

Every gate of the cell has a 0.13 um channel. The fast gates are 0.72/1.2 um in multiplexer 1 and 0.8/1.6 um in multiplexer 2, driven by V0 and V4. The slow gates are 0.6/1.2 um and 0.45/0.9 um, driven by the third V1 inverter and by V3. The refit compares the gates with gate-ron and runs the ratio study on the separate form when the code book resolves both R1, that is when the larger of their standard errors is at most 25% of its value. Otherwise it uses the cell form, and it prints which.

The model's V1 is 3 tau0, and the cell's V1 branch has three inverters against V0's one. The fit gives the gates' RC parts and the inverters' delays different shares than the cell does, so the fitted tau0 is half of V1's delay over V0 as the model sees it, not the delay of one inverter, and late takes up the rest of the four inverters on the fast path. Only tau0 + late and 2 tau0 are delays of the cell.

C of each node is the devices' own capacitance plus its wiring:

* Devices. The mean, over 13 levels of the node from 0 to 1.2 V, of the capacitance in an ac run at 1 GHz with the kit's models at tt. Every device with a terminal on any piece of the node is placed as in the netlist, with the diffusion areas and perimeters (ad, as, pd, ps) and the pre_layout=0 that the extraction writes. Each gate on the node conducts with its far side at the node's level, the hold device is off, and the output of the inverter whose gate is on the node is held by a source, so the Miller charge of V3 and of the first output inverter is left out.
* Wiring. Every capacitor with one end on a piece of the node and the other end elsewhere. Those to switching nets (V0, V1, V3 and the enables on INT1, V3, V4, OB and the enables on INT2) are counted as if they went to ground. A piece is named by the net and a suffix after a double underscore (int1__label0xt2). Capacitors between two pieces of the node are ignored.

The wiring resistors between the pieces are left out. They add up to 446 ohm on INT1 and 505 ohm on INT2 over all pieces, which bounds the resistance between any two of them, against 2.6 to 4.8 kohm in a gate alone. An ac run was chosen over a hand estimate because the kit's overlap capacitance alone is about 0.6 fF per um of gate width. pre_layout=0 takes out the overlap allowance that the kit's models add for a schematic, because the extraction holds that capacitance as wiring. The same devices therefore give less in the extracted netlist than in the schematic.

.. list-table:: Node capacitance (make refit of 2026-12-20 on the extracted code book)
   :header-rows: 1

   * - Node
     - Devices
     - Devices (fF)
     - Range over the node's levels (fF)
     - Wiring (fF)
     - C (fF)
   * - INT1
     - both gates of multiplexer 1, the hold device, V3
     - 5.612
     - 5.549 to 5.716
     - 5.354
     - 10.966
   * - INT2
     - both gates of multiplexer 2, the hold device, the first output inverter
     - 5.028
     - 4.950 to 5.114
     - 5.500
     - 10.528

The same devices in the schematic give 7.429 fF on INT1 and 6.347 fF on INT2 (make check-model of 2026-12-20). At 0.6 V the ac value of INT1 in the schematic, 7.651 fF, lies within 0.03% of the sum of the devices' own capacitances read from the operating point (7.648 fF), which tests/test_model.tcl compares within 2%.

.. list-table:: Fitted values (make refit of 2026-12-20 on the extracted code book)
   :header-rows: 1

   * - Form
     - tau0 (ps)
     - late (ps)
     - R0 C (ps)
     - R1 C (ps)
     - R0 (kohm)
     - R1 (kohm)
     - rms residual (ps)
   * - paper
     - 56.21 +- 5.62
     - 57.21 +- 21.08
     - 121.65 +- 20.30
     - 105.91 +- 6.47
     - 11.32 at C = 10.747 fF
     - 9.85 at C = 10.747 fF
     - 8.88
   * - cell, multiplexer 1
     - 60.91 +- 2.84
     - 87.31 +- 4.61
     - 111.28
     - 77.48
     - 10.15 +- 0.54
     - 7.07 +- 0.51
     - 4.99
   * - cell, multiplexer 2
     -
     -
     - 67.88
     - 74.38
     - 6.45 +- 0.41
     - 7.07 +- 0.51
     -
   * - separate, multiplexer 1
     - 59.90 +- 3.60
     - 105.60 +- 48.20
     - 131.11
     - 97.62
     - 11.96 +- 4.46
     - 8.90 +- 4.50
     - 4.45
   * - separate, multiplexer 2
     -
     -
     - 41.19
     - 42.14
     - 3.91 +- 6.41
     - 4.00 +- 7.07
     -

The errors are one standard error from the fit's Jacobian. The separate form lowers the rms residual only from 4.99 to 4.45 ps, and R1 of multiplexer 2 has a standard error of 177% of its value, so the code book does not resolve the two slow gates. Both R1 of the separate form are given above, and the comparison and the ratio study below use the cell form. The two R0 of the cell form lie 3.7 kohm apart, about 5.5 combined standard errors, so the code book does separate the fast gates. The paper form gives both multiplexers one R0 C, although the cell form finds 111 ps in multiplexer 1 and 68 ps in multiplexer 2, and it misses the slow codes 1100 and 1101 by about 15 ps.

.. list-table:: Residuals, model crossing minus code book, in ps (make refit of 2026-12-20 on the extracted code book)
   :header-rows: 1

   * - Code
     - Code book mean
     - Paper form
     - Cell form
     - Separate form
   * - 0001
     - 302.25
     - +1.94
     - +0.42
     - +0.25
   * - 0010
     - 192.31
     - +5.43
     - +2.95
     - +1.74
   * - 0011
     - 204.09
     - -6.35
     - -2.47
     - +0.39
   * - 0100
     - 398.94
     - +4.64
     - -1.48
     - -0.42
   * - 0101
     - 398.44
     - +5.15
     - -0.98
     - +0.09
   * - 0110
     - 192.45
     - +5.30
     - +2.82
     - +1.61
   * - 0111
     - 258.51
     - +13.27
     - +0.80
     - +0.38
   * - 1000
     - 302.25
     - +1.94
     - +0.42
     - +0.25
   * - 1001
     - 301.46
     - +2.72
     - +1.20
     - +1.04
   * - 1010
     - 188.11
     - +9.64
     - +7.16
     - +5.95
   * - 1011
     - 204.06
     - -6.31
     - -2.43
     - +0.42
   * - 1100
     - 330.87
     - -15.40
     - +1.28
     - -0.07
   * - 1101
     - 330.33
     - -14.85
     - +1.82
     - +0.48
   * - 1110
     - 190.60
     - +7.15
     - +4.67
     - +3.46
   * - 1111
     - 221.71
     - -14.26
     - -16.18
     - -15.56

The largest residual is code 1111, 16.18 ps under the code book in the cell form. In the model, V0 reaches INT1 through the fast gate and V3 follows it early, so 1111 behaves almost like 1011 and crosses 3.9 ps after it. In the cell, the late V1 edge fights V0 on INT1 through the slow gate, and 1111 is 17.7 ps slower than 1011. The linear model gives that contention too little weight. The four codes that use only the fast gate of multiplexer 2 (0010, 0110, 1010 and 1110) lie 4.3 ps apart in the code book, and the model gives them one crossing, so their residuals spread by that much.

Gates against gate-ron
----------------------

The refit compares its R0 and R1 with ``make gate-ron``. It writes the gate-ron deck with the schematic's sizes in build/model/refit/gate_ron and runs it. The deck gives each of the four gates its own sources and prints r0_mux1_ohm, r0_mux2_ohm, r1_mux1_ohm and r1_mux2_ohm. The two measure different things. gate-ron gives the resistance of a gate alone with 10 mV across it, by mean conductance over its common mode. The fitted R is all the resistance that charges INT1 or INT2 in the ideal model, so it also holds the driving inverter's output resistance and the part of the inverters' edges that the pure delays leave out. The refit therefore adds the driver's equivalent resistance, the mean V/I of its pull-down and pull-up over the half of the swing that a 50% delay spends (build/model/refit/driver_ron.sp, with the kit's models at tt and the drivers' fingers as extracted), and compares the fitted value with the sum within 30%, so that a factor of 2 fails. A fit with one R1 is compared with each slow gate and its own driver. The table below was made while gate-ron averaged resistance, which gives each gate 1.42 to 1.46 times the resistance by mean conductance (3.19 kohm against 2.19 kohm for the fast gate of multiplexer 1).

.. list-table:: Gate resistances, cell form (make refit of 2026-12-20 on the extracted code book)
   :header-rows: 1

   * - Gate
     - Fitted (kohm)
     - gate-ron (kohm)
     - Driver (kohm)
     - Fitted / gate-ron
     - Fitted / (gate-ron + driver)
   * - Multiplexer 1, fast
     - 10.15
     - 3.19
     - 3.86 (V0)
     - 3.18
     - 1.439, outside 30%
   * - Multiplexer 2, fast
     - 6.45
     - 2.58
     - 2.38 (V4)
     - 2.50
     - 1.299, within 30%
   * - Multiplexer 1, slow
     - 7.07
     - 3.51
     - 2.94 (V1)
     - 2.01
     - 1.095, within 30%
   * - Multiplexer 2, slow
     - 7.07
     - 4.76
     - 2.94 (V3)
     - 1.48
     - 0.917, within 30%

Both slow gates agree with their own gate and driver, although the fit gives them one R1. The fast gate of multiplexer 2 agrees too, but at 1.2985 it lies only 0.0015 inside the limit, so a small change of the code book can move it out again. The wiring capacitance matters here. The same code book refitted on the schematic netlist, whose nodes carry 7.43 and 6.35 fF and no wiring, gives all four gates 1.41 to 2.19 times gate-ron plus driver, outside 30% (model/refit.tcl with ``--netlist build/xschem/delay_cell.spice`` on 2026-12-20). A copy with the model's capacitance doubled (tests/faults/model_double_c.patch), refitted on 2026-12-20, fails the slow gates at 0.547 and 0.458 and the fast gate of multiplexer 2 at 0.649, but passes the fast gate of multiplexer 1 at 0.719.

The fast gate of multiplexer 1 does not agree, and tests/test_model.tcl keeps it as a listed miss (refit.gate_ron.r0_mux1). Its R0 is set by the blending codes of multiplexer 1, above all 1101, where V0 and V1 fight on INT1 through both gates. Code 1101 is 28.9 ps slower than 1001 in the code book, and the linear model reproduces that with R1/R0 near 0.70 in multiplexer 1, so that INT1 first settles at 41% of V0's swing before V1 arrives. gate-ron with the drivers gives a ratio of 0.92. The fitted R0 of multiplexer 1 is an effective value of the blending codes, and a factor of 2 in it is not caught by this comparison.

Ratio study
-----------

``make refit`` also sweeps R1/R0 of multiplexer 2 from 1 to 4 in the form it uses, the cell form on this code book, and prints the gap d(1001) - d(0111), once holding R0 of both multiplexers at the fit and raising R1, and once holding R1 and lowering both R0 by the same factor. R1/R0 of multiplexer 1 is 0.64 times that of multiplexer 2 throughout.

.. list-table:: Gap d(1001) - d(0111) in ps, cell form (make refit of 2026-12-20 on the extracted code book)
   :header-rows: 1

   * - R1/R0, multiplexer 2
     - 1001, R0 held
     - 0111, R0 held
     - Gap, R0 held
     - 1001, R1 held
     - 0111, R1 held
     - Gap, R1 held
   * - 1.00
     - 296.62
     - 280.66
     - 15.96
     - 310.83
     - 283.48
     - 27.35
   * - 1.10 (fit)
     - 302.66
     - 259.31
     - 43.35
     - 302.66
     - 259.31
     - 43.35
   * - 1.50
     - 326.97
     - 221.19
     - 105.77
     - 278.80
     - 201.52
     - 77.27
   * - 2.00
     - 355.08
     - 210.95
     - 144.13
     - 261.55
     - 182.59
     - 78.97
   * - 2.50
     - 381.76
     - 206.59
     - 175.17
     - 250.58
     - 173.80
     - 76.78
   * - 3.00
     - 407.48
     - 204.15
     - 203.33
     - 242.91
     - 168.64
     - 74.27
   * - 3.50
     - 432.52
     - 202.57
     - 229.95
     - 237.22
     - 165.23
     - 71.99
   * - 4.00
     - 457.07
     - 201.48
     - 255.59
     - 232.82
     - 162.81
     - 70.02

At the fit the model gives a gap of 43.35 ps against 42.95 ps in the code book. With R0 held, the gap grows by about 180 ps per unit of the ratio between 1 and 1.5 and by about 54 ps per unit above 2.5, mostly because 1001 slows with R1. With R1 held, the gap rises by about 100 ps per unit between 1 and 1.5, stays within 2 ps of 78 ps between 1.5 and 2.5 and falls by about 4.5 ps per unit above that, which is the shape of the design review's finding 7. In the model's terms the cell sits at 1.10, on the steep part, where the gap moves between 160 and 275 ps per unit of the ratio, because its effective R0 carries the contention of 0111. The spread of the gap over the corners is given by the corner runs of the sizing report, not by this model.

What is not covered
-------------------

* The code book does not resolve R1 of each multiplexer, so the cell form gives both slow gates one R1.
* The fit uses the mean of the two edges, so it says nothing about the rise and fall difference of code 0111 (265.99 and 251.03 ps).
* The node capacitance leaves out the Miller charge of V3 and of the first output inverter and the wiring resistance. It counts wiring to switching nets as wiring to ground, although only 1.37 fF of the 5.35 fF of wiring on INT1 and 1.81 fF of the 5.50 fF on INT2 go to the supplies in the extracted netlist of 2026-12-20.
* The refit covers tt only.
