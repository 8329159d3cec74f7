* Flat netlist in the form of the extracted delay cell, for the refit tests
* The devices on INT1 and INT2 are those of the schematic, the fast gate of
* multiplexer 2 as two gates in parallel, with the kit's own diffusion areas
* written out, so that their capacitance matches the schematic's. They keep
* the kit's pre-layout default, and V3 and the first output stage stay one
* device each with ng=2, because pre_layout=0 lowers the overlap capacitance
* and single fingers raise the fringe capacitance. Nets are cut into pieces
* as Magic names them, the drivers V0, V1 and V4 are split into fingers, some
* with drain and source swapped, and wiring resistors and capacitors are
* added. INT1 carries 1.45 fF and 24.5 ohm of wiring, INT2 1.35 fF and 10 ohm.
.subckt delay_cell IN OUT C3 C2 C1 C0 VDD VSS
X0 v0__a_5522_2291t2 IN__label3xt5 VSS__label7xt61 VSS__label7xt14 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X60 VSS__label7xt62 IN__label3xt5 v0__a_5522_2291t2 VSS__label7xt14 sg13_lv_nmos ad=0.17p pd=1.68u as=0.095p ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 v0__a_5522_2291t1 IN__label3xt3 VDD__label8xt41 VDD__label8xt0 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X61 VDD__label8xt42 IN__label3xt3 v0__a_5522_2291t1 VDD__label8xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 v1__a_6773_1981t0 v1b VSS__label7xt4 VSS__label7xt3 sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X3 VSS__label7xt5 v1b v1__a_6773_1981t0 VSS__label7xt3 sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X4 v1__a_6773_1981t1 v1b__a_6322_1981t2 VDD__label8xt6 VDD__label8xt0 sg13_lv_pmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=0.13u pre_layout=0
X5 VDD__label8xt7 v1b__a_6322_1981t2 v1__a_6773_1981t1 VDD__label8xt0 sg13_lv_pmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.13u pre_layout=0
X6 VSS__label7xt45 v2__a_5522_591t2 v4__a_5973_551t3 VSS__label7xt44 sg13_lv_nmos ad=0.187p pd=1.78u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X7 v4__a_5973_551t3 v2__a_5522_591t2 VSS__label7xt43 VSS__label7xt42 sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X8 v4__a_5973_551t1 v2 VDD__label8xt28 VDD__label8xt0 sg13_lv_pmos ad=0.209p pd=1.48u as=0.374p ps=2.88u w=1.1u l=0.13u pre_layout=0
X9 VDD__label8xt29 v2 v4__a_5973_551t1 VDD__label8xt0 sg13_lv_pmos
+ ad=0.374p pd=2.88u as=0.209p ps=1.48u w=1.1u l=0.13u pre_layout=0
X10 int1__label0xt4 e3 v0 VSS__label7xt84 sg13_lv_nmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.13u
X11 int1__label0xt0 e3b__a_3224_2141t2 v0__a_5522_2291t0 VDD__label8xt0 sg13_lv_pmos
+ ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.13u
X12 int1__label0xt2 e2 v1 VSS__label7xt14 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.18u
X13 int1__label0xt1 c2b__a_695_2497t2 v1__a_6773_1981t2 VDD__label8xt0 sg13_lv_pmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.18u
X14 int1__label0xt3 hold1 VSS__label7xt29 VSS__label7xt28 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X15 v3__a_7862_1981t2 int1__label0xt6 VSS__label7xt68 VSS__label7xt3 sg13_lv_nmos ad=0.456p pd=3.16u as=0.816p ps=6.16u w=2.4u l=0.13u ng=2
X16 v3__a_7862_1981t1 int1__label0xt5 VDD__label8xt44 VDD__label8xt0 sg13_lv_pmos ad=0.912p pd=5.56u as=1.632p ps=10.96u w=4.8u l=0.13u ng=2
X17 int2__label1xt1 e0 v3 VSS__label7xt35 sg13_lv_nmos ad=0.2788p pd=2.32u as=0.2788p ps=2.32u w=0.82u l=0.18u
X18 int2__label1xt3 e0b__a_4169_501t3 v3__a_7862_1981t0 VDD__label8xt0 sg13_lv_pmos ad=0.5236p pd=3.76u as=0.5236p ps=3.76u w=1.54u l=0.18u
X19 int2__label1xt2 e1 v4__a_5973_551t2 VSS__label7xt40 sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X20 int2__label1xt0 c1b__a_287_501t6 v4__a_5973_551t0 VDD__label8xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X21 int2__label1xt4 e1__a_5071_501t2 v4__a_5973_551t4 VSS__label7xt58 sg13_lv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X22 int2__label1xt6 c1b__a_287_501t5 v4 VDD__label8xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X23 int2__label1xt5 hold2 VSS__label7xt60 VSS__label7xt59 sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X24 ob__a_8687_531t1 int2__label1xt7 VSS__label7xt79 VSS__label7xt78 sg13_lv_nmos ad=0.247p pd=2.06u as=0.442p ps=3.96u w=1.3u l=0.13u ng=2
X25 ob__a_8687_531t0 int2__label1xt8 VDD__label8xt47 VDD__label8xt0 sg13_lv_pmos ad=0.494p pd=3.36u as=0.884p ps=6.56u w=2.6u l=0.13u ng=2
Rw0 int1 int1__label0xt0 12.5
Rw1 int1 int1__label0xn1 8.0
Rw2 int1__label0xn1 int1__label0xt5 4.0
Rw3 int2 int2__label1xt1 10.0
Rw4 v1 v1__a_6773_1981t1 4.0
Cw0 int1 VSS 0.8f
Cw1 int1__label0xt0 VSS__label7xn3 0.35fF
Cw2 int1__label0xt5 v3__a_7862_1981t1 2.5e-16
Cw3 int1 int1__label0xt0 0.1f
Cw4 int2 VSS 1.1f
Cw5 int2__label1xt1 int1 0.05f
Cw6 int2 v4__a_5973_551t0 c=0.2f
Cw7 v0 VSS 0.4f
.ends delay_cell
