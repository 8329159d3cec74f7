v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pair_p: pMOS matched pair with dummies} -20 -200 0 0 0.4 0.4 {}
T {Dummies off, tied to BODY} 160 90 0 0 0.25 0.25 {}
N 0 -100 40 -100 {lab=DA}
N 0 -60 40 -60 {lab=DB}
N 0 -20 40 -20 {lab=GA}
N 0 20 40 20 {lab=GB}
N 0 60 40 60 {lab=S}
N 0 100 40 100 {lab=BODY}
N 220 -60 220 -30 {lab=DA}
N 160 0 180 0 {lab=BODY}
N 220 30 220 60 {lab=BODY}
N 220 0 300 0 {lab=BODY}
N 520 -60 520 -30 {lab=DA}
N 460 0 480 0 {lab=GA}
N 520 30 520 60 {lab=S}
N 520 0 600 0 {lab=BODY}
N 820 -60 820 -30 {lab=DB}
N 760 0 780 0 {lab=GB}
N 820 30 820 60 {lab=S}
N 820 0 900 0 {lab=BODY}
N 1120 -60 1120 -30 {lab=DA}
N 1060 0 1080 0 {lab=BODY}
N 1120 30 1120 60 {lab=BODY}
N 1120 0 1200 0 {lab=BODY}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=DA}
C {iopin.sym} 0 -60 0 1 {name=p2 lab=DB}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=GA}
C {ipin.sym} 0 20 0 0 {name=p4 lab=GB}
C {iopin.sym} 0 60 0 1 {name=p5 lab=S}
C {iopin.sym} 0 100 0 1 {name=p6 lab=BODY}
C {lab_pin.sym} 40 -100 0 1 {name=p7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 40 -60 0 1 {name=p8 sig_type=std_logic lab=DB}
C {lab_pin.sym} 40 -20 0 1 {name=p9 sig_type=std_logic lab=GA}
C {lab_pin.sym} 40 20 0 1 {name=p10 sig_type=std_logic lab=GB}
C {lab_pin.sym} 40 60 0 1 {name=p11 sig_type=std_logic lab=S}
C {lab_pin.sym} 40 100 0 1 {name=p12 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 1 {name=p13 sig_type=std_logic lab=DA}
C {lab_pin.sym} 160 0 0 0 {name=p14 sig_type=std_logic lab=BODY}
C {lab_pin.sym} 220 60 3 0 {name=p15 sig_type=std_logic lab=BODY}
C {lab_pin.sym} 300 0 0 1 {name=p16 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MA
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -60 3 1 {name=p17 sig_type=std_logic lab=DA}
C {lab_pin.sym} 460 0 0 0 {name=p18 sig_type=std_logic lab=GA}
C {lab_pin.sym} 520 60 3 0 {name=p19 sig_type=std_logic lab=S}
C {lab_pin.sym} 600 0 0 1 {name=p20 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 3 1 {name=p21 sig_type=std_logic lab=DB}
C {lab_pin.sym} 760 0 0 0 {name=p22 sig_type=std_logic lab=GB}
C {lab_pin.sym} 820 60 3 0 {name=p23 sig_type=std_logic lab=S}
C {lab_pin.sym} 900 0 0 1 {name=p24 sig_type=std_logic lab=BODY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MD2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -60 3 1 {name=p25 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1060 0 0 0 {name=p26 sig_type=std_logic lab=BODY}
C {lab_pin.sym} 1120 60 3 0 {name=p27 sig_type=std_logic lab=BODY}
C {lab_pin.sym} 1200 0 0 1 {name=p28 sig_type=std_logic lab=BODY}
