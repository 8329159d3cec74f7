v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nand2: two-input NAND} -20 -260 0 0 0.4 0.4 {}
T {A next to VSS, B next to Y} 160 350 0 0 0.25 0.25 {}
N 0 -80 40 -80 {lab=A}
N 0 -40 40 -40 {lab=B}
N 0 0 40 0 {lab=Y}
N 0 40 40 40 {lab=VDD}
N 0 80 40 80 {lab=VSS}
N 220 -160 220 -130 {lab=VDD}
N 160 -100 180 -100 {lab=A}
N 220 -70 220 -40 {lab=Y}
N 220 -100 300 -100 {lab=VDD}
N 520 -160 520 -130 {lab=VDD}
N 460 -100 480 -100 {lab=B}
N 520 -70 520 -40 {lab=Y}
N 520 -100 600 -100 {lab=VDD}
N 220 200 220 230 {lab=MID}
N 160 260 180 260 {lab=A}
N 220 290 220 320 {lab=VSS}
N 220 260 300 260 {lab=VSS}
N 220 40 220 70 {lab=Y}
N 160 100 180 100 {lab=B}
N 220 130 220 160 {lab=MID}
N 220 100 300 100 {lab=VSS}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -40 0 0 {name=p2 lab=B}
C {opin.sym} 0 0 0 1 {name=p3 lab=Y}
C {iopin.sym} 0 40 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 80 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 40 -80 0 1 {name=p6 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 -40 0 1 {name=p7 sig_type=std_logic lab=B}
C {lab_pin.sym} 40 0 0 1 {name=p8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 40 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 80 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -160 3 1 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -100 0 0 {name=p12 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -40 3 0 {name=p13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -100 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -160 3 1 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -100 0 0 {name=p16 sig_type=std_logic lab=B}
C {lab_pin.sym} 520 -40 3 0 {name=p17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 600 -100 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 3 1 {name=p19 sig_type=std_logic lab=MID}
C {lab_pin.sym} 160 260 0 0 {name=p20 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 320 3 0 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 260 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 40 3 1 {name=p23 sig_type=std_logic lab=Y}
C {lab_pin.sym} 160 100 0 0 {name=p24 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 160 3 0 {name=p25 sig_type=std_logic lab=MID}
C {lab_pin.sym} 300 100 0 1 {name=p26 sig_type=std_logic lab=VSS}
