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

The figures below are from ``make refit`` of 2026-12-22 on 2237dad, code book of 2237dad.

R and C enter the crossings only as products, and tau3 and tau5 only as 2 tau3 + tau5, written late below. The fit is a Levenberg-Marquardt least-squares fit in three forms:

* The paper form fits tau0, late, R0 C and R1 C, one value for both multiplexers.
* The cell form fits tau0, late, R0 of each multiplexer and one R1, with the capacitances of INT1 and INT2 taken from the netlist.
* The separate form fits R1 of each multiplexer as well.

The fast gates have a 0.13 um channel. That of multiplexer 1 is 1.4/2.4 um, and that of multiplexer 2 is two gates of 1.2/2.0 um in parallel. They are driven by V0 and V4. The slow gates have a 0.18 um channel, 0.5/0.9 um in multiplexer 1 and 0.82/1.54 um in multiplexer 2, driven by the third V1 inverter and by V3. The refit compares the gates with gate-ron and runs the ratio study on the separate form when the code book resolves both R1, that is when the larger of their standard errors is at most 25% of its value. Otherwise it uses the cell form, and it prints which.

The model's V1 is 3 tau0, and the cell's V1 branch has three inverters against V0's one. The fit gives the gates' RC parts and the inverters' delays different shares than the cell does, so the fitted tau0 is half of V1's delay over V0 as the model sees it, not the delay of one inverter, and late takes up the rest of the four inverters on the fast path. Only tau0 + late and 2 tau0 are delays of the cell.

C of each node is the devices' own capacitance plus its wiring:

* Devices. The mean, over 13 levels of the node from 0 to 1.2 V, of the capacitance in an ac run at 1 GHz with the kit's models at tt. Every device with a terminal on any piece of the node is placed as in the netlist, with the diffusion areas and perimeters (ad, as, pd, ps) and the pre_layout=0 that the extraction writes. Each gate on the node conducts with its far side at the node's level, the hold device is off, and the output of the inverter whose gate is on the node is held by a source, so the Miller charge of V3 and of the first output inverter is left out.
* Wiring. Every capacitor with one end on a piece of the node and the other end elsewhere. Those to switching nets (V0, V1, V3 and the enables on INT1, V3, V4, OB and the enables on INT2) are counted as if they went to ground. A piece is named by the net and a suffix after a double underscore (int1__label0xt2). Capacitors between two pieces of the node are ignored.

The wiring resistors between the pieces are left out. They add up to 407 ohm on INT1 and 488 ohm on INT2 over all pieces, which bounds the resistance between any two of them, against 2.80 to 4.53 kohm in a gate and its driver. An ac run was chosen over a hand estimate because the kit's overlap capacitance alone is about 0.6 fF per um of gate width. pre_layout=0 takes out the overlap allowance that the kit's models add for a schematic, because the extraction holds that capacitance as wiring. The same devices therefore give less in the extracted netlist than in the schematic.

.. list-table:: Node capacitance (make refit of 2026-12-22 on 2237dad, code book of 2237dad)
   :header-rows: 1

   * - Node
     - Devices
     - Devices (fF)
     - Range over the node's levels (fF)
     - Wiring (fF)
     - C (fF)
   * - INT1
     - both gates of multiplexer 1, the hold device, V3
     - 11.700
     - 11.519 to 12.023
     - 5.037
     - 16.737
   * - INT2
     - the three gates of multiplexer 2, the hold device, the first output inverter
     - 11.432
     - 11.167 to 11.791
     - 6.417
     - 17.849

The same devices in the schematic give 14.962 fF on INT1 and 14.386 fF on INT2 (model/refit.tcl with ``--netlist build/xschem/delay_cell.spice`` on 2237dad, 2026-12-22). At 0.6 V the ac value of INT1 in the schematic, 15.538 fF, lies within 0.03% of the sum of the devices' own capacitances read from the operating point (15.534 fF), which tests/test_model.tcl compares within 2% (make test-model on 2237dad, 2026-12-22).

.. list-table:: Fitted values (make refit of 2026-12-22 on 2237dad, code book of 2237dad)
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
     - 36.86 +- 2.71
     - 112.61 +- 6.58
     - 56.49 +- 6.11
     - 65.55 +- 4.41
     - 3.27 at C = 17.293 fF
     - 3.79 at C = 17.293 fF
     - 5.53
   * - cell, multiplexer 1
     - 32.80 +- 1.89
     - 101.80 +- 8.30
     - 53.83
     - 79.97
     - 3.22 +- 0.37
     - 4.78 +- 0.29
     - 2.75
   * - cell, multiplexer 2
     -
     -
     - 83.52
     - 85.29
     - 4.68 +- 0.64
     - 4.78 +- 0.29
     -
   * - separate, multiplexer 1
     - 29.85 +- 0.65
     - 113.48 +- 2.92
     - 65.79
     - 102.77
     - 3.93 +- 0.12
     - 6.14 +- 0.17
     - 0.78
   * - separate, multiplexer 2
     -
     -
     - 67.38
     - 62.52
     - 3.78 +- 0.23
     - 3.50 +- 0.17
     -

The errors are one standard error from the fit's Jacobian. The separate form lowers the rms residual from 2.75 to 0.78 ps, and the larger standard error of its two R1 is 5% of the value, against the limit of 25%. The code book therefore resolves R1 of each multiplexer, and the comparison and the ratio study below use the separate form. Its two R1 lie 2.64 kohm apart, about 11 combined standard errors, and its two R0 lie 0.15 kohm apart, within one combined standard error. The cell form, held to one R1 of 4.78 kohm, gives R0 as 3.22 kohm in multiplexer 1 and 4.68 kohm in multiplexer 2, against the separate form's 3.93 and 3.78 kohm. The paper form gives both multiplexers one R0 C and one R1 C, and it misses the blending codes 1100 and 1101 by 12.61 ps.

.. list-table:: Residuals, model crossing minus code book, in ps (make refit of 2026-12-22 on 2237dad, code book of 2237dad)
   :header-rows: 1

   * - Code
     - Code book mean
     - Paper form
     - Cell form
     - Separate form
   * - 0001
     - 250.92
     - +0.84
     - -0.89
     - +0.06
   * - 0010
     - 191.51
     - -2.88
     - +0.99
     - -1.48
   * - 0011
     - 189.38
     - -0.74
     - -3.41
     - +0.33
   * - 0100
     - 339.97
     - -6.75
     - -1.10
     - -0.03
   * - 0101
     - 339.96
     - -6.74
     - -1.09
     - -0.02
   * - 0110
     - 191.24
     - -2.60
     - +1.26
     - -1.20
   * - 0111
     - 233.32
     - -4.98
     - -2.91
     - +0.12
   * - 1000
     - 250.93
     - +0.83
     - -0.90
     - +0.05
   * - 1001
     - 250.92
     - +0.84
     - -0.89
     - +0.06
   * - 1010
     - 188.58
     - +0.05
     - +3.91
     - +1.45
   * - 1011
     - 189.38
     - -0.74
     - -3.41
     - +0.33
   * - 1100
     - 255.15
     - +12.61
     - +3.99
     - -0.03
   * - 1101
     - 255.15
     - +12.61
     - +3.99
     - -0.03
   * - 1110
     - 188.59
     - +0.04
     - +3.91
     - +1.44
   * - 1111
     - 193.50
     - -2.39
     - -3.45
     - -1.05

The separate form fits every code within 1.48 ps. Its largest residuals are those of the four codes that use only the fast gate of multiplexer 2 (0010, 0110, 1010 and 1110). They lie 2.93 ps apart in the code book, and the model gives them one crossing, so their residuals spread by that much. The cell form misses by up to 3.99 ps (1100 and 1101).

Gates against gate-ron
----------------------

The refit compares its R0 and R1 with ``make gate-ron``. It writes the gate-ron deck with the schematic's sizes in build/model/refit/gate_ron and runs it. The deck gives each of the four gates its own sources and prints r0_mux1_ohm, r0_mux2_ohm, r1_mux1_ohm and r1_mux2_ohm. The two measure different things. gate-ron gives the resistance of a gate alone with 10 mV across it, as the number of its 13 common-mode levels over the sum of its conductance at them (R = count / sum of G). The conductances of the two fast gates of multiplexer 2 are summed. The fitted R is all the resistance that charges INT1 or INT2 in the ideal model, so it also holds the driving inverter's output resistance and the part of the inverters' edges that the pure delays leave out. The refit therefore adds the driver's equivalent resistance, the mean V/I of its pull-down and pull-up over the half of the swing that a 50% delay spends (build/model/refit/driver_ron.sp, with the kit's models at tt and the drivers' fingers as extracted), and compares the fitted value with the sum within 30%, so that a factor of 2 fails. A fit with one R1 is compared with each slow gate and its own driver.

.. list-table:: Gate resistances, separate form (make refit of 2026-12-22 on 2237dad, code book of 2237dad)
   :header-rows: 1

   * - Gate
     - Fitted (kohm)
     - gate-ron (kohm)
     - Driver (kohm)
     - Fitted / gate-ron
     - Fitted / (gate-ron + driver)
   * - Multiplexer 1, fast
     - 3.93
     - 1.07
     - 2.38 (V0)
     - 3.66
     - 1.138, within 30%
   * - Multiplexer 2, fast
     - 3.78
     - 0.64 (two gates)
     - 2.16 (V4)
     - 5.91
     - 1.348, outside 30%
   * - Multiplexer 1, slow
     - 6.14
     - 3.57
     - 0.97 (V1)
     - 1.72
     - 1.355, outside 30%
   * - Multiplexer 2, slow
     - 3.50
     - 2.12
     - 0.97 (V3)
     - 1.65
     - 1.135, within 30%

``make gate-ron`` on its own gives the same four values (1072.84, 638.54, 3565.62 and 2117.76 ohm) and R1/R0 of 3.32 in each multiplexer, inside its band of 3.2 to 3.5 (make gate-ron of 2026-12-22 on 2237dad).

The fast gate of multiplexer 1 and the slow gate of multiplexer 2 agree with their gates and drivers. The other two comparisons fail. R0 of multiplexer 2 is 1.348 times its two gates and V4, and R1 of multiplexer 1 is 1.355 times its gate and V1. make test-model reports both as misses (make test-model on 2237dad, 2026-12-22), and they are open items in signoff/pending (rows tests:miss:refit.gate_ron.r0_mux2 and tests:miss:refit.gate_ron.r1_mux1). Those rows put the misses down to the refit's one tau0 for every inverter of the grid and one late for the rest, while the resized inverters range from 0.7/1.4 um (V2) to 2.4/4.8 um (V1C and V3). That cause has not been tested.

The wiring capacitance matters here. The same code book refitted on the schematic netlist, whose nodes carry 14.96 and 14.39 fF and no wiring, gives the four gates 1.27 to 1.67 times gate-ron plus driver, three of them outside 30% (model/refit.tcl with ``--netlist build/xschem/delay_cell.spice`` on 2237dad, 2026-12-22). A copy with the model's capacitance doubled (tests/faults/model_double_c.patch), refitted on the extracted netlist (model/refit.tcl on a patched copy of 2237dad, 2026-12-22), fails all four gates at 0.568 to 0.677.

Ratio study
-----------

``make refit`` also sets R1/R0 of multiplexer 2 to the fitted ratio and to each ratio from 1.0 to 4.0 in steps of 0.5, in the form it uses, the separate form on this code book, and prints the gap d(1001) - d(0111). It does so once holding both R0 at the fit and raising both R1, and once holding both R1 and lowering both R0 by the same factor. R1/R0 of multiplexer 1 is 1.68 times that of multiplexer 2 throughout. Each delay is the mean of the rising and falling edge, as in the column Code book mean of the residuals table.

The ratio is the fit's own. Each fitted R includes the gate's driver, and V4 (2.16 kohm) outweighs the two fast gates of multiplexer 2 (0.64 kohm). The fit therefore gives R1/R0 = 0.93 in multiplexer 2, where gate-ron gives 3.32 for the gates alone and 1.10 with the drivers added. You should read the cell at the first rows of the table, not at 3.32.

.. list-table:: Gap d(1001) - d(0111) in ps, separate form (make refit of 2026-12-22 on 2237dad, code book of 2237dad)
   :header-rows: 1

   * - R1/R0, multiplexer 2
     - 1001, R0 held
     - 0111, R0 held
     - Gap, R0 held
     - 1001, R1 held
     - 0111, R1 held
     - Gap, R1 held
   * - 0.93 (fit)
     - 250.98
     - 233.45
     - 17.54
     - 250.98
     - 233.45
     - 17.54
   * - 1.00
     - 255.08
     - 231.00
     - 24.08
     - 247.01
     - 227.58
     - 19.43
   * - 1.50
     - 281.97
     - 214.40
     - 67.57
     - 229.09
     - 188.14
     - 40.95
   * - 2.00
     - 307.24
     - 205.57
     - 101.66
     - 219.37
     - 172.22
     - 47.15
   * - 2.50
     - 331.59
     - 201.28
     - 130.32
     - 213.20
     - 164.84
     - 48.37
   * - 3.00
     - 355.41
     - 198.85
     - 156.56
     - 208.92
     - 160.50
     - 48.42
   * - 3.50
     - 378.90
     - 197.29
     - 181.61
     - 205.78
     - 157.63
     - 48.14
   * - 4.00
     - 402.19
     - 196.20
     - 205.99
     - 203.37
     - 155.59
     - 47.78

At the fit the model gives a gap of 17.54 ps. The code book gives 17.60 ps on the mean, from 1001 at 258.40/243.45 ps and 0111 at 236.27/230.38 ps (rise/fall), so 22.13 ps on the rising edge and 13.07 ps on the falling edge. With R0 held, the gap grows by about 90 ps per unit of the ratio from the fit to 1.5 and by 49 to 57 ps per unit from 2.0 to 4.0, mostly because 1001 slows with R1. With R1 held, the gap rises to 47.15 ps at 2.0 and stays between 47.8 and 48.4 ps from 2.5 to 4.0. The cell sits on the steep start of both columns. The spread of the gap over the corners is given by the corner runs of the report Delay cell sizing (section Extracted cell, Corners), not by this model.

What is not covered
-------------------

* R0 of multiplexer 2 and R1 of multiplexer 1 both lie 35% above gate-ron plus their drivers, and the refit holds one tau0 and one late for inverters from 0.7/1.4 um to 2.4/4.8 um.
* The fit uses the mean of the two edges, so it says nothing about the rise and fall difference (14.95 ps in code 1001 and 5.89 ps in code 0111 of the code book).
* The node capacitance leaves out the Miller charge of V3 and of the first output inverter and the wiring resistance. It counts wiring to switching nets as wiring to ground, although only 2.08 fF of the 5.04 fF of wiring on INT1 and 2.38 fF of the 6.42 fF on INT2 go to the supplies in the extracted netlist of 2237dad (read on 2026-12-22).
* The refit covers tt only.
