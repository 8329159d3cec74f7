v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {frame_array: four inverters} -20 -280 0 0 0.4 0.4 {}
N 0 -180 40 -180 {lab=IN1}
N 0 -140 40 -140 {lab=IN2}
N 0 -100 40 -100 {lab=IN3}
N 0 -60 40 -60 {lab=IN4}
N 0 -20 40 -20 {lab=OUT1}
N 0 20 40 20 {lab=OUT2}
N 0 60 40 60 {lab=OUT3}
N 0 100 40 100 {lab=OUT4}
N 0 140 40 140 {lab=VDD}
N 0 180 40 180 {lab=VSS}
N 220 -160 220 -130 {lab=VDD}
N 160 -100 180 -100 {lab=IN1}
N 220 -70 220 -40 {lab=OUT1}
N 220 -100 300 -100 {lab=VDD}
N 220 40 220 70 {lab=OUT1}
N 160 100 180 100 {lab=IN1}
N 220 130 220 160 {lab=VSS}
N 220 100 300 100 {lab=VSS}
N 520 -160 520 -130 {lab=VDD}
N 460 -100 480 -100 {lab=IN2}
N 520 -70 520 -40 {lab=OUT2}
N 520 -100 600 -100 {lab=VDD}
N 520 40 520 70 {lab=OUT2}
N 460 100 480 100 {lab=IN2}
N 520 130 520 160 {lab=VSS}
N 520 100 600 100 {lab=VSS}
N 820 -160 820 -130 {lab=VDD}
N 760 -100 780 -100 {lab=IN3}
N 820 -70 820 -40 {lab=OUT3}
N 820 -100 900 -100 {lab=VDD}
N 820 40 820 70 {lab=OUT3}
N 760 100 780 100 {lab=IN3}
N 820 130 820 160 {lab=VSS}
N 820 100 900 100 {lab=VSS}
N 1120 -160 1120 -130 {lab=VDD}
N 1060 -100 1080 -100 {lab=IN4}
N 1120 -70 1120 -40 {lab=OUT4}
N 1120 -100 1200 -100 {lab=VDD}
N 1120 40 1120 70 {lab=OUT4}
N 1060 100 1080 100 {lab=IN4}
N 1120 130 1120 160 {lab=VSS}
N 1120 100 1200 100 {lab=VSS}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=IN1}
C {ipin.sym} 0 -140 0 0 {name=p2 lab=IN2}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=IN3}
C {ipin.sym} 0 -60 0 0 {name=p4 lab=IN4}
C {opin.sym} 0 -20 0 1 {name=p5 lab=OUT1}
C {opin.sym} 0 20 0 1 {name=p6 lab=OUT2}
C {opin.sym} 0 60 0 1 {name=p7 lab=OUT3}
C {opin.sym} 0 100 0 1 {name=p8 lab=OUT4}
C {iopin.sym} 0 140 0 1 {name=p9 lab=VDD}
C {iopin.sym} 0 180 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 40 -180 0 1 {name=p11 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 40 -140 0 1 {name=p12 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 40 -100 0 1 {name=p13 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 40 -60 0 1 {name=p14 sig_type=std_logic lab=IN4}
C {lab_pin.sym} 40 -20 0 1 {name=p15 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 40 20 0 1 {name=p16 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 40 60 0 1 {name=p17 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 40 100 0 1 {name=p18 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 40 140 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 180 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -160 3 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -100 0 0 {name=p22 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 220 -40 3 0 {name=p23 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 300 -100 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 40 3 1 {name=p25 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 160 100 0 0 {name=p26 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 220 160 3 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 100 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -160 3 1 {name=p29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -100 0 0 {name=p30 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 520 -40 3 0 {name=p31 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 600 -100 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 40 3 1 {name=p33 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 460 100 0 0 {name=p34 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 520 160 3 0 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -160 3 1 {name=p37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -100 0 0 {name=p38 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 820 -40 3 0 {name=p39 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 900 -100 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 40 3 1 {name=p41 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 760 100 0 0 {name=p42 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 820 160 3 0 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 100 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP4
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -160 3 1 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -100 0 0 {name=p46 sig_type=std_logic lab=IN4}
C {lab_pin.sym} 1120 -40 3 0 {name=p47 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 1200 -100 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 40 3 1 {name=p49 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 1060 100 0 0 {name=p50 sig_type=std_logic lab=IN4}
C {lab_pin.sym} 1120 160 3 0 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 100 0 1 {name=p52 sig_type=std_logic lab=VSS}
