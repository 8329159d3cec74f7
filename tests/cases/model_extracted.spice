* Flat netlist in the form of the extracted delay cell, for the refit tests
* The devices on INT1 and INT2 are those of the schematic, with the kit's
* own diffusion areas written out, so that their capacitance matches the
* schematic's. Nets are cut into pieces as Magic names them, the drivers
* V0 and V4 are split into fingers, some with drain and source swapped,
* and wiring resistors and capacitors are added. INT1 carries 1.45 fF and
* 24.5 ohm of wiring, INT2 1.35 fF and 10 ohm.
.subckt delay_cell IN OUT C3 C2 C1 C0 VDD VSS
X0 v0 IN__label3xt1 VSS__label8xt44 VSS__label8xt43 sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 VSS__label8xt46 IN__label3xt1 v0__a_7361_517t0 VSS__label8xt45 sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 v0__a_7361_517t2 IN__label3xt4 VDD__label9xt21 VDD__label9xt0 sg13_lv_pmos ad=0.11875p pd=1.005u as=0.2125p ps=1.93u w=0.625u l=0.13u pre_layout=0
X3 VDD__label9xt22 IN__label3xt4 v0__a_7361_517t2 VDD__label9xt0 sg13_lv_pmos ad=0.2125p pd=1.93u as=0.11875p ps=1.005u w=0.625u l=0.13u pre_layout=0
X4 v1__a_7833_541t0 v1b VSS__label8xt31 VSS__label8xt30 sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X5 v1 v1b__a_8274_697t2 VDD__label9xt14 VDD__label9xt0 sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X6 VSS__label8xt24 v2__a_9647_581t2 v4__a_10056_561t1 VSS__label8xt23 sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X7 v4__a_10056_561t1 v2 VSS__label8xt26 VSS__label8xt25 sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X8 v4__a_10056_561t2 v2 VDD__label9xt12 VDD__label9xt0 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 VDD__label9xt13 v2 v4 VDD__label9xt0 sg13_lv_pmos
+ ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X10 int1__label0xt0 e3__a_1965_1139t2 v0__a_7361_517t0 VSS__label8xt5 sg13_lv_nmos ad=0.2448p pd=2.12u as=0.2448p ps=2.12u w=0.72u l=0.13u
X11 int1__label0xt2 e3b__a_2457_601t3 v0__a_7361_517t1 VDD__label9xt0 sg13_lv_pmos
+ ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X12 int1 e2 v1 VSS__label8xt22 sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u
X13 int1__label0xt1 c2b__a_552_601t6 v1__a_7833_541t1 VDD__label9xt0 sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X14 int1__label0xt4 hold1 VSS__label8xt28 VSS__label8xt27 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X15 v3__a_6759_501t2 int1__label0xt5 VSS__label8xt60 VSS__label8xt59 sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u
X16 v3__a_6759_501t1 int1__label0xt5 VDD__label9xt31 VDD__label9xt0 sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.13u
X17 int2__label1xt0 e0__a_4854_1139t2 v3__a_6759_501t0 VSS__label8xt3 sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u
X18 int2__label1xt3 e0b__a_5346_601t3 v3 VDD__label9xt0 sg13_lv_pmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.13u
X19 int2__label1xt1 e1 v4__a_10056_561t0 VSS__label8xt16 sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u
X20 int2__label1xt4 c1b__a_4055_601t5 v4 VDD__label9xt0 sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.13u
X21 int2__label1xt2 hold2 VSS__label8xt34 VSS__label8xt33 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X22 ob__a_11716_601t1 int2__label1xt5 VSS__label8xt66 VSS__label8xt65 sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1
X23 ob__a_11716_601t0 int2__label1xt6 VDD__label9xt34 VDD__label9xt0 sg13_lv_pmos w=1.2u l=0.13u ng=2 m=1
Rw0 int1 int1__label0xt0 12.5
Rw1 int1 int1__label0xn1 8.0
Rw2 int1__label0xn1 int1__label0xt5 4.0
Rw3 int2 int2__label1xt1 10.0
Rw4 v1 v1__a_7833_541t1 4.0
Cw0 int1 VSS 0.8f
Cw1 int1__label0xt0 VSS__label8xn3 0.35fF
Cw2 int1__label0xt5 v3__a_6759_501t2 2.5e-16
Cw3 int1 int1__label0xt0 0.1f
Cw4 int2 VSS 1.1f
Cw5 int2__label1xt1 int1 0.05f
Cw6 int2 v4__a_10056_561t0 c=0.2f
Cw7 v0 VSS 0.4f
.ends delay_cell
