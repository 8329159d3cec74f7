* Ideal delay cell of equation system (2)

* This file holds no analysis. model/check_model.tcl writes the decks that
* include it, one instance for each code.

* Inverter: ideal delay, then unity inversion
* The buffer keeps the line's 1 kohm input off the node that drives it, and
* the output source keeps the gates' current out of the line's termination.
.subckt ideal_inverter a y delay=1p
ebuffer line_in 0 a 0 1
tline line_in 0 line_out 0 z0=1k td={delay}
rend line_out 0 1k
eout y 0 line_out 0 -1
.ends

* An open gate is 1e15 ohm, a leak of 1 s time constant on 1 fF.
* hold1 and hold2 pull an undriven INT1 or INT2 to zero.
.subckt ideal_cell in out tau0=11p tau3=12p tau5=14p
+ r0_mux1=600 r0_mux2=600 r1_mux1=700 r1_mux2=700 c_int1=1f c_int2=1f
+ e3=0 e2=0 e1=0 e0=0 roff=1e15 rhold=1k

* Grid provider
* V1 is one stage of 3 tau0 with one inversion, as the paper writes it.
xv0 in v0 ideal_inverter delay={tau0}
xv1 in v1 ideal_inverter delay={3*tau0}
xv2 in v2 ideal_inverter delay={tau0}

* Multiplexer 1
rfast1 v0 int1 {e3 > 0.5 ? r0_mux1 : roff}
rslow1 v1 int1 {e2 > 0.5 ? r1_mux1 : roff}
rhold1 int1 0 {e3 + e2 > 0.5 ? roff : rhold}
cint1 int1 0 {c_int1}

* Middle inverters
xv3 int1 v3 ideal_inverter delay={tau3}
xv4 v2 v4 ideal_inverter delay={tau3}

* Multiplexer 2
rfast2 v4 int2 {e1 > 0.5 ? r0_mux2 : roff}
rslow2 v3 int2 {e0 > 0.5 ? r1_mux2 : roff}
rhold2 int2 0 {e1 + e0 > 0.5 ? roff : rhold}
cint2 int2 0 {c_int2}

* Output stage
xo1 int2 ob ideal_inverter delay={tau3}
xo2 ob out ideal_inverter delay={tau5}
.ends
