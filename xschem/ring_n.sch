v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ring_n: nMOS in a guard ring} -20 -160 0 0 0.4 0.4 {}
T {The guard ring is the bulk tie to VSS} 120 90 0 0 0.25 0.25 {}
N 0 -60 40 -60 {lab=D}
N 0 -20 40 -20 {lab=G}
N 0 20 40 20 {lab=S}
N 0 60 40 60 {lab=VSS}
N 220 -60 220 -30 {lab=D}
N 160 0 180 0 {lab=G}
N 220 30 220 60 {lab=S}
N 220 0 300 0 {lab=VSS}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=D}
C {ipin.sym} 0 -20 0 0 {name=p2 lab=G}
C {iopin.sym} 0 20 0 1 {name=p3 lab=S}
C {iopin.sym} 0 60 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 40 -60 0 1 {name=p5 sig_type=std_logic lab=D}
C {lab_pin.sym} 40 -20 0 1 {name=p6 sig_type=std_logic lab=G}
C {lab_pin.sym} 40 20 0 1 {name=p7 sig_type=std_logic lab=S}
C {lab_pin.sym} 40 60 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 1 {name=p9 sig_type=std_logic lab=D}
C {lab_pin.sym} 160 0 0 0 {name=p10 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 60 3 0 {name=p11 sig_type=std_logic lab=S}
C {lab_pin.sym} 300 0 0 1 {name=p12 sig_type=std_logic lab=VSS}
