v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delay_stack: two delay cells stacked, the upper one mirrored} -20 -400 0 0 0.4 0.4 {}
N 0 -300 40 -300 {lab=IN1}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=IN1}
C {lab_pin.sym} 40 -300 0 1 {name=l2 sig_type=std_logic lab=IN1}
N 0 -260 40 -260 {lab=OUT1}
C {opin.sym} 0 -260 0 1 {name=p3 lab=OUT1}
C {lab_pin.sym} 40 -260 0 1 {name=l4 sig_type=std_logic lab=OUT1}
N 0 -220 40 -220 {lab=C31}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=C31}
C {lab_pin.sym} 40 -220 0 1 {name=l6 sig_type=std_logic lab=C31}
N 0 -180 40 -180 {lab=C21}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=C21}
C {lab_pin.sym} 40 -180 0 1 {name=l8 sig_type=std_logic lab=C21}
N 0 -140 40 -140 {lab=C11}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=C11}
C {lab_pin.sym} 40 -140 0 1 {name=l10 sig_type=std_logic lab=C11}
N 0 -100 40 -100 {lab=C01}
C {ipin.sym} 0 -100 0 0 {name=p11 lab=C01}
C {lab_pin.sym} 40 -100 0 1 {name=l12 sig_type=std_logic lab=C01}
N 0 -60 40 -60 {lab=IN2}
C {ipin.sym} 0 -60 0 0 {name=p13 lab=IN2}
C {lab_pin.sym} 40 -60 0 1 {name=l14 sig_type=std_logic lab=IN2}
N 0 -20 40 -20 {lab=OUT2}
C {opin.sym} 0 -20 0 1 {name=p15 lab=OUT2}
C {lab_pin.sym} 40 -20 0 1 {name=l16 sig_type=std_logic lab=OUT2}
N 0 20 40 20 {lab=C32}
C {ipin.sym} 0 20 0 0 {name=p17 lab=C32}
C {lab_pin.sym} 40 20 0 1 {name=l18 sig_type=std_logic lab=C32}
N 0 60 40 60 {lab=C22}
C {ipin.sym} 0 60 0 0 {name=p19 lab=C22}
C {lab_pin.sym} 40 60 0 1 {name=l20 sig_type=std_logic lab=C22}
N 0 100 40 100 {lab=C12}
C {ipin.sym} 0 100 0 0 {name=p21 lab=C12}
C {lab_pin.sym} 40 100 0 1 {name=l22 sig_type=std_logic lab=C12}
N 0 140 40 140 {lab=C02}
C {ipin.sym} 0 140 0 0 {name=p23 lab=C02}
C {lab_pin.sym} 40 140 0 1 {name=l24 sig_type=std_logic lab=C02}
N 0 180 40 180 {lab=VDD}
C {iopin.sym} 0 180 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 40 180 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 0 220 40 220 {lab=VSS}
C {iopin.sym} 0 220 0 1 {name=p27 lab=VSS}
C {lab_pin.sym} 40 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 240 0 0 0 {name=l29 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 560 0 0 1 {name=l30 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 300 100 3 0 {name=l31 sig_type=std_logic lab=C31}
C {lab_pin.sym} 340 100 3 0 {name=l32 sig_type=std_logic lab=C21}
C {lab_pin.sym} 380 100 3 0 {name=l33 sig_type=std_logic lab=C11}
C {lab_pin.sym} 420 100 3 0 {name=l34 sig_type=std_logic lab=C01}
C {lab_pin.sym} 400 -100 3 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 100 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {delay_cell.sym} 900 0 0 0 {name=x2}
C {lab_pin.sym} 740 0 0 0 {name=l37 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 1060 0 0 1 {name=l38 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 800 100 3 0 {name=l39 sig_type=std_logic lab=C32}
C {lab_pin.sym} 840 100 3 0 {name=l40 sig_type=std_logic lab=C22}
C {lab_pin.sym} 880 100 3 0 {name=l41 sig_type=std_logic lab=C12}
C {lab_pin.sym} 920 100 3 0 {name=l42 sig_type=std_logic lab=C02}
C {lab_pin.sym} 900 -100 3 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 100 3 0 {name=l44 sig_type=std_logic lab=VSS}
