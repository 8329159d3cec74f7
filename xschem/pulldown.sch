v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pulldown: inverter driving a pull-down} -20 -200 0 0 0.4 0.4 {}
N 0 -100 40 -100 {lab=IN}
N 0 -60 40 -60 {lab=D}
N 0 -20 40 -20 {lab=VDD}
N 0 20 40 20 {lab=VSS}
N 160 0 140 0 {lab=IN}
N 240 0 280 0 {lab=GATE}
N 200 -40 200 -60 {lab=VDD}
N 200 40 200 60 {lab=VSS}
N 460 0 440 0 {lab=GATE}
N 520 -40 520 -60 {lab=D}
N 520 40 520 60 {lab=VSS}
N 540 0 580 0 {lab=VSS}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -60 0 1 {name=p2 lab=D}
C {iopin.sym} 0 -20 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 20 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 40 -100 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 40 -60 0 1 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 40 -20 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 200 0 0 0 {name=xdriver wn=0.3 wp=0.45 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 200 -60 3 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 60 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {prim/nmos.sym} 500 0 0 0 {name=xhold w=0.3 l=0.13 spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 -60 3 1 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 520 60 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
