v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {inv_f2: inverter, two fingers} -20 -220 0 0 0.4 0.4 {}
N 120 -30 120 0 {lab=OUT}
N 120 0 120 30 {lab=OUT}
N 120 0 280 0 {lab=OUT}
N 60 -60 80 -60 {lab=IN}
N 60 -60 60 0 {lab=IN}
N 60 0 60 60 {lab=IN}
N 60 60 80 60 {lab=IN}
N 0 0 60 0 {lab=IN}
N 120 -140 120 -90 {lab=VDD}
N 120 -140 280 -140 {lab=VDD}
N 120 -60 220 -60 {lab=VDD}
N 120 90 120 140 {lab=VSS}
N 120 140 280 140 {lab=VSS}
N 120 60 220 60 {lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 280 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} 280 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} 280 140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN
l=0.13u
w=1.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 0 1 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=p6 sig_type=std_logic lab=VSS}
