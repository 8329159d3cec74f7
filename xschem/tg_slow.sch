v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tg_slow: transmission gate, long channel} -20 -200 0 0 0.4 0.4 {}
N 0 -100 40 -100 {lab=A}
N 0 -60 40 -60 {lab=B}
N 0 -20 40 -20 {lab=EN}
N 0 20 40 20 {lab=ENB}
N 0 60 40 60 {lab=VDD}
N 0 100 40 100 {lab=VSS}
N 220 -60 220 -30 {lab=B}
N 160 0 180 0 {lab=EN}
N 220 30 220 60 {lab=A}
N 220 0 300 0 {lab=VSS}
N 520 -60 520 -30 {lab=A}
N 460 0 480 0 {lab=ENB}
N 520 30 520 60 {lab=B}
N 520 0 600 0 {lab=VDD}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=A}
C {iopin.sym} 0 -60 0 1 {name=p2 lab=B}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 20 0 0 {name=p4 lab=ENB}
C {iopin.sym} 0 60 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 100 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 40 -100 0 1 {name=p7 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 -60 0 1 {name=p8 sig_type=std_logic lab=B}
C {lab_pin.sym} 40 -20 0 1 {name=p9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 20 0 1 {name=p10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 40 60 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 100 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 1 {name=p13 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 0 0 0 {name=p14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 60 3 0 {name=p15 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 0 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP
l=0.18u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -60 3 1 {name=p17 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 0 0 0 {name=p18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 60 3 0 {name=p19 sig_type=std_logic lab=B}
C {lab_pin.sym} 600 0 0 1 {name=p20 sig_type=std_logic lab=VDD}
