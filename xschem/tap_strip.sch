v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tap_strip: inverter beside a tap strip} -20 -160 0 0 0.4 0.4 {}
N 0 -60 40 -60 {lab=IN}
N 0 -20 40 -20 {lab=OUT}
N 0 20 40 20 {lab=VDD}
N 0 60 40 60 {lab=VSS}
N 220 -60 220 -30 {lab=OUT}
N 160 0 180 0 {lab=IN}
N 220 30 220 60 {lab=VSS}
N 220 0 300 0 {lab=VSS}
N 520 -60 520 -30 {lab=VDD}
N 460 0 480 0 {lab=IN}
N 520 30 520 60 {lab=OUT}
N 520 0 600 0 {lab=VDD}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=IN}
C {opin.sym} 0 -20 0 1 {name=p2 lab=OUT}
C {iopin.sym} 0 20 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 60 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 40 -60 0 1 {name=p5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 40 -20 0 1 {name=p6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 40 20 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 60 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 1 {name=p9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 160 0 0 0 {name=p10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 60 3 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -60 3 1 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=p14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 60 3 0 {name=p15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 0 0 1 {name=p16 sig_type=std_logic lab=VDD}
