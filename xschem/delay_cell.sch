v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: programmable delay, C[3:0] selects the path} -420 -940 0 0 0.5 0.5 {}
T {Grid provider} 140 -860 0 0 0.4 0.4 {}
T {Multiplexer 1} 820 -860 0 0 0.4 0.4 {}
T {Middle inverters} 1080 -860 0 0 0.4 0.4 {}
T {Multiplexer 2} 1380 -860 0 0 0.4 0.4 {}
T {Output stage} 1660 -640 0 0 0.4 0.4 {}
T {Control decode} 140 -120 0 0 0.4 0.4 {}
T {e3 = C3 | (C0 & ~C2)   e2 = C2   e1 = C1   e0 = C0 | (~C1 & (C3 | C2))} 140 -80 0 0 0.3 0.3 {}
T {hold1 = ~e3 & ~e2   hold2 = ~e1 & ~e0 = ~(C3 | C2) & ~(C1 | C0)} 140 -50 0 0 0.3 0.3 {}
N -380 -720 -340 -720 {lab=IN}
N -380 -670 -340 -670 {lab=OUT}
N -380 -620 -340 -620 {lab=C3}
N -380 -570 -340 -570 {lab=C2}
N -380 -520 -340 -520 {lab=C1}
N -380 -470 -340 -470 {lab=C0}
N -380 -420 -340 -420 {lab=VDD}
N -380 -370 -340 -370 {lab=VSS}
N 160 -720 140 -720 {lab=IN}
N 200 -760 200 -780 {lab=VDD}
N 200 -680 200 -660 {lab=VSS}
N 240 -720 280 -720 {lab=V0}
N 280 -720 840 -720 {lab=V0}
N 160 -500 140 -500 {lab=IN}
N 200 -540 200 -560 {lab=VDD}
N 200 -460 200 -440 {lab=VSS}
N 240 -500 280 -500 {lab=V1A}
N 280 -500 360 -500 {lab=V1A}
N 400 -540 400 -560 {lab=VDD}
N 400 -460 400 -440 {lab=VSS}
N 440 -500 480 -500 {lab=V1B}
N 480 -500 560 -500 {lab=V1B}
N 600 -540 600 -560 {lab=VDD}
N 600 -460 600 -440 {lab=VSS}
N 640 -500 680 -500 {lab=V1}
N 680 -500 840 -500 {lab=V1}
N 160 -280 140 -280 {lab=IN}
N 200 -320 200 -340 {lab=VDD}
N 200 -240 200 -220 {lab=VSS}
N 240 -280 280 -280 {lab=V2}
N 280 -280 1110 -280 {lab=V2}
N 880 -680 880 -660 {lab=E3}
N 880 -760 880 -780 {lab=E3B}
N 920 -760 920 -780 {lab=VDD}
N 920 -680 920 -660 {lab=VSS}
N 880 -460 880 -440 {lab=E2}
N 880 -540 880 -560 {lab=C2B}
N 920 -540 920 -560 {lab=VDD}
N 920 -460 920 -440 {lab=VSS}
N 960 -720 960 -500 {lab=INT1}
N 960 -720 1000 -720 {lab=INT1}
N 1000 -720 1110 -720 {lab=INT1}
N 1120 -500 1120 -520 {lab=INT1}
N 1060 -460 1040 -460 {lab=HOLD1}
N 1120 -420 1120 -400 {lab=VSS}
N 1140 -460 1160 -460 {lab=VSS}
N 1150 -760 1150 -780 {lab=VDD}
N 1150 -680 1150 -660 {lab=VSS}
N 1190 -720 1230 -720 {lab=V3}
N 1230 -720 1390 -720 {lab=V3}
N 1150 -320 1150 -340 {lab=VDD}
N 1150 -240 1150 -220 {lab=VSS}
N 1190 -280 1230 -280 {lab=V4}
N 1230 -280 1390 -280 {lab=V4}
N 1430 -680 1430 -660 {lab=E0}
N 1430 -760 1430 -780 {lab=E0B}
N 1470 -760 1470 -780 {lab=VDD}
N 1470 -680 1470 -660 {lab=VSS}
N 1430 -240 1430 -220 {lab=E1}
N 1430 -320 1430 -340 {lab=C1B}
N 1470 -320 1470 -340 {lab=VDD}
N 1470 -240 1470 -220 {lab=VSS}
N 1510 -720 1510 -500 {lab=INT2}
N 1510 -500 1510 -280 {lab=INT2}
N 1510 -500 1550 -500 {lab=INT2}
N 1550 -500 1660 -500 {lab=INT2}
N 1640 -280 1640 -300 {lab=INT2}
N 1580 -240 1560 -240 {lab=HOLD2}
N 1640 -200 1640 -180 {lab=VSS}
N 1660 -240 1680 -240 {lab=VSS}
N 1700 -540 1700 -560 {lab=VDD}
N 1700 -460 1700 -440 {lab=VSS}
N 1740 -500 1780 -500 {lab=OB}
N 1780 -500 1860 -500 {lab=OB}
N 1940 -500 1960 -500 {lab=OUT}
N 1900 -540 1900 -560 {lab=VDD}
N 1900 -460 1900 -440 {lab=VSS}
N 160 120 140 120 {lab=C3}
N 240 120 260 120 {lab=C3B}
N 200 80 200 60 {lab=VDD}
N 200 160 200 180 {lab=VSS}
N 160 360 140 360 {lab=C2}
N 240 360 260 360 {lab=C2B}
N 200 320 200 300 {lab=VDD}
N 200 400 200 420 {lab=VSS}
N 160 600 140 600 {lab=C1}
N 240 600 260 600 {lab=C1B}
N 200 560 200 540 {lab=VDD}
N 200 640 200 660 {lab=VSS}
N 160 840 140 840 {lab=C0}
N 240 840 260 840 {lab=C0B}
N 200 800 200 780 {lab=VDD}
N 200 880 200 900 {lab=VSS}
N 460 120 440 120 {lab=C2B}
N 540 120 560 120 {lab=E2}
N 500 80 500 60 {lab=VDD}
N 500 160 500 180 {lab=VSS}
N 460 360 440 360 {lab=C1B}
N 540 360 560 360 {lab=E1}
N 500 320 500 300 {lab=VDD}
N 500 400 500 420 {lab=VSS}
N 740 100 720 100 {lab=C0}
N 740 140 720 140 {lab=C2B}
N 800 80 800 60 {lab=VDD}
N 800 160 800 180 {lab=VSS}
N 860 120 900 120 {lab=N3}
N 900 120 990 120 {lab=N3}
N 990 80 970 80 {lab=C3B}
N 1050 60 1050 40 {lab=VDD}
N 1050 140 1050 160 {lab=VSS}
N 1110 100 1150 100 {lab=E3N}
N 1150 100 1260 100 {lab=E3N}
N 1340 100 1360 100 {lab=E3B}
N 1300 60 1300 40 {lab=VDD}
N 1300 140 1300 160 {lab=VSS}
N 740 360 720 360 {lab=C3B}
N 740 400 720 400 {lab=C2B}
N 800 340 800 320 {lab=VDD}
N 800 420 800 440 {lab=VSS}
N 860 380 900 380 {lab=N0A}
N 900 380 990 380 {lab=N0A}
N 990 340 970 340 {lab=C1B}
N 1050 320 1050 300 {lab=VDD}
N 1050 400 1050 420 {lab=VSS}
N 1110 360 1150 360 {lab=N0B}
N 1150 360 1240 360 {lab=N0B}
N 1240 320 1220 320 {lab=C0B}
N 1300 300 1300 280 {lab=VDD}
N 1300 380 1300 400 {lab=VSS}
N 1360 340 1400 340 {lab=E0N}
N 1400 340 1510 340 {lab=E0N}
N 1590 340 1610 340 {lab=E0B}
N 1550 300 1550 280 {lab=VDD}
N 1550 380 1550 400 {lab=VSS}
N 740 620 720 620 {lab=E3B}
N 740 660 720 660 {lab=C2B}
N 800 600 800 580 {lab=VDD}
N 800 680 800 700 {lab=VSS}
N 860 640 900 640 {lab=HN1}
N 900 640 1010 640 {lab=HN1}
N 1090 640 1110 640 {lab=HOLD1}
N 1050 600 1050 580 {lab=VDD}
N 1050 680 1050 700 {lab=VSS}
N 1240 620 1220 620 {lab=ZA}
N 1240 660 1220 660 {lab=ZB}
N 1300 600 1300 580 {lab=VDD}
N 1300 680 1300 700 {lab=VSS}
N 1360 640 1400 640 {lab=HN2}
N 1400 640 1510 640 {lab=HN2}
N 1590 640 1610 640 {lab=HOLD2}
N 1550 600 1550 580 {lab=VDD}
N 1550 680 1550 700 {lab=VSS}
C {ipin.sym} -380 -720 0 0 {name=p1 lab=IN}
C {lab_pin.sym} -340 -720 0 1 {name=l2 sig_type=std_logic lab=IN}
C {opin.sym} -380 -670 0 1 {name=p3 lab=OUT}
C {lab_pin.sym} -340 -670 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=C3}
C {lab_pin.sym} -340 -620 0 1 {name=l6 sig_type=std_logic lab=C3}
C {ipin.sym} -380 -570 0 0 {name=p7 lab=C2}
C {lab_pin.sym} -340 -570 0 1 {name=l8 sig_type=std_logic lab=C2}
C {ipin.sym} -380 -520 0 0 {name=p9 lab=C1}
C {lab_pin.sym} -340 -520 0 1 {name=l10 sig_type=std_logic lab=C1}
C {ipin.sym} -380 -470 0 0 {name=p11 lab=C0}
C {lab_pin.sym} -340 -470 0 1 {name=l12 sig_type=std_logic lab=C0}
C {iopin.sym} -380 -420 0 1 {name=p13 lab=VDD}
C {lab_pin.sym} -340 -420 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -370 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} -340 -370 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 200 -720 0 0 {name=xv0 wn=1.0 wp=2.0 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 140 -720 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 -780 3 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -660 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -720 0 1 {name=l20 sig_type=std_logic lab=V0}
C {prim/inverter.sym} 200 -500 0 0 {name=xv1a wn=1.2 wp=2.4 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 140 -500 0 0 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 -560 3 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -440 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -500 0 1 {name=l24 sig_type=std_logic lab=V1A}
C {prim/inverter.sym} 400 -500 0 0 {name=xv1b wn=2.4 wp=4.8 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 400 -560 3 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -440 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -500 0 1 {name=l27 sig_type=std_logic lab=V1B}
C {prim/inverter.sym} 600 -500 0 0 {name=xv1c wn=2.4 wp=4.8 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 600 -560 3 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -440 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -500 0 1 {name=l30 sig_type=std_logic lab=V1}
C {prim/inverter.sym} 200 -280 0 0 {name=xv2 wn=0.7 wp=1.4 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 140 -280 0 0 {name=l31 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 -340 3 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -220 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -280 0 1 {name=l34 sig_type=std_logic lab=V2}
C {prim/tgate.sym} 900 -720 0 0 {name=xt1f wn=1.4 wp=2.4 l=0.13 spiceprefix=X}
C {lab_pin.sym} 880 -660 3 0 {name=l35 sig_type=std_logic lab=E3}
C {lab_pin.sym} 880 -780 3 1 {name=l36 sig_type=std_logic lab=E3B}
C {lab_pin.sym} 920 -780 3 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -660 3 0 {name=l38 sig_type=std_logic lab=VSS}
C {prim/tgate.sym} 900 -500 0 0 {name=xt1s wn=0.5 wp=0.9 l=0.18 spiceprefix=X}
C {lab_pin.sym} 880 -440 3 0 {name=l39 sig_type=std_logic lab=E2}
C {lab_pin.sym} 880 -560 3 1 {name=l40 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 920 -560 3 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -440 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -720 0 1 {name=l43 sig_type=std_logic lab=INT1}
C {prim/nmos.sym} 1100 -460 0 0 {name=xh1 w=0.3 l=0.13 spiceprefix=X}
C {lab_pin.sym} 1120 -520 3 1 {name=l44 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 1040 -460 0 0 {name=l45 sig_type=std_logic lab=HOLD1}
C {lab_pin.sym} 1120 -400 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -460 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 1150 -720 0 0 {name=xv3 wn=2.4 wp=4.8 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1150 -780 3 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 -660 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 -720 0 1 {name=l50 sig_type=std_logic lab=V3}
C {prim/inverter.sym} 1150 -280 0 0 {name=xv4 wn=1.1 wp=2.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1150 -340 3 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 -220 3 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 -280 0 1 {name=l53 sig_type=std_logic lab=V4}
C {prim/tgate.sym} 1450 -720 0 0 {name=xt2s wn=0.82 wp=1.54 l=0.18 spiceprefix=X}
C {lab_pin.sym} 1430 -660 3 0 {name=l54 sig_type=std_logic lab=E0}
C {lab_pin.sym} 1430 -780 3 1 {name=l55 sig_type=std_logic lab=E0B}
C {lab_pin.sym} 1470 -780 3 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -660 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {prim/tgate.sym} 1450 -280 0 0 {name=xt2f wn=1.2 wp=2.0 l=0.13 spiceprefix=X}
C {lab_pin.sym} 1430 -220 3 0 {name=l58 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1430 -340 3 1 {name=l59 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1470 -340 3 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -220 3 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1550 -500 0 1 {name=l62 sig_type=std_logic lab=INT2}
C {prim/nmos.sym} 1620 -240 0 0 {name=xh2 w=0.3 l=0.13 spiceprefix=X}
C {lab_pin.sym} 1640 -300 3 1 {name=l63 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 1560 -240 0 0 {name=l64 sig_type=std_logic lab=HOLD2}
C {lab_pin.sym} 1640 -180 3 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -240 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 1700 -500 0 0 {name=xo1 wn=1.3 wp=2.6 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1700 -560 3 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -440 3 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -500 0 1 {name=l69 sig_type=std_logic lab=OB}
C {prim/inverter.sym} 1900 -500 0 0 {name=xo2 wn=2.4 wp=4.8 l=0.13 ng=4 spiceprefix=X}
C {lab_pin.sym} 1960 -500 0 1 {name=l70 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1900 -560 3 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -440 3 0 {name=l72 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 200 120 0 0 {name=xc3b wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l73 sig_type=std_logic lab=C3}
C {lab_pin.sym} 260 120 0 1 {name=l74 sig_type=std_logic lab=C3B}
C {lab_pin.sym} 200 60 3 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 180 3 0 {name=l76 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 200 360 0 0 {name=xc2b wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 140 360 0 0 {name=l77 sig_type=std_logic lab=C2}
C {lab_pin.sym} 260 360 0 1 {name=l78 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 200 300 3 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 420 3 0 {name=l80 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 200 600 0 0 {name=xc1b wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 140 600 0 0 {name=l81 sig_type=std_logic lab=C1}
C {lab_pin.sym} 260 600 0 1 {name=l82 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 200 540 3 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 660 3 0 {name=l84 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 200 840 0 0 {name=xc0b wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 140 840 0 0 {name=l85 sig_type=std_logic lab=C0}
C {lab_pin.sym} 260 840 0 1 {name=l86 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 200 780 3 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 900 3 0 {name=l88 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 500 120 0 0 {name=xe2 wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 440 120 0 0 {name=l89 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 560 120 0 1 {name=l90 sig_type=std_logic lab=E2}
C {lab_pin.sym} 500 60 3 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 180 3 0 {name=l92 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 500 360 0 0 {name=xe1 wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l93 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 560 360 0 1 {name=l94 sig_type=std_logic lab=E1}
C {lab_pin.sym} 500 300 3 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 420 3 0 {name=l96 sig_type=std_logic lab=VSS}
C {prim/nand2.sym} 800 120 0 0 {name=xn3 wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l97 sig_type=std_logic lab=C0}
C {lab_pin.sym} 720 140 0 0 {name=l98 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 800 60 3 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 180 3 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 120 0 1 {name=l101 sig_type=std_logic lab=N3}
C {prim/nand2.sym} 1050 100 0 0 {name=xe3n wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 970 80 0 0 {name=l102 sig_type=std_logic lab=C3B}
C {lab_pin.sym} 1050 40 3 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 160 3 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 100 0 1 {name=l105 sig_type=std_logic lab=E3N}
C {prim/inverter.sym} 1300 100 0 0 {name=xe3b wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1360 100 0 1 {name=l106 sig_type=std_logic lab=E3B}
C {lab_pin.sym} 1300 40 3 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 160 3 0 {name=l108 sig_type=std_logic lab=VSS}
C {prim/nand2.sym} 800 380 0 0 {name=xn0a wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 720 360 0 0 {name=l109 sig_type=std_logic lab=C3B}
C {lab_pin.sym} 720 400 0 0 {name=l110 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 800 320 3 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 440 3 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 380 0 1 {name=l113 sig_type=std_logic lab=N0A}
C {prim/nand2.sym} 1050 360 0 0 {name=xn0b wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 970 340 0 0 {name=l114 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1050 300 3 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 420 3 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 360 0 1 {name=l117 sig_type=std_logic lab=N0B}
C {prim/nand2.sym} 1300 340 0 0 {name=xe0n wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 0 {name=l118 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 1300 280 3 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 400 3 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 340 0 1 {name=l121 sig_type=std_logic lab=E0N}
C {prim/inverter.sym} 1550 340 0 0 {name=xe0b wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1610 340 0 1 {name=l122 sig_type=std_logic lab=E0B}
C {lab_pin.sym} 1550 280 3 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1550 400 3 0 {name=l124 sig_type=std_logic lab=VSS}
C {prim/nand2.sym} 800 640 0 0 {name=xhn1 wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 720 620 0 0 {name=l125 sig_type=std_logic lab=E3B}
C {lab_pin.sym} 720 660 0 0 {name=l126 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 800 580 3 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 700 3 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 640 0 1 {name=l129 sig_type=std_logic lab=HN1}
C {prim/inverter.sym} 1050 640 0 0 {name=xhold1 wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 1110 640 0 1 {name=l130 sig_type=std_logic lab=HOLD1}
C {lab_pin.sym} 1050 580 3 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 700 3 0 {name=l132 sig_type=std_logic lab=VSS}
C {prim/nand2.sym} 1300 640 0 0 {name=xhn2 wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 1220 620 0 0 {name=l133 sig_type=std_logic lab=ZA}
C {lab_pin.sym} 1220 660 0 0 {name=l134 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 1300 580 3 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 700 3 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 640 0 1 {name=l137 sig_type=std_logic lab=HN2}
C {prim/inverter.sym} 1550 640 0 0 {name=xhold2 wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 1610 640 0 1 {name=l138 sig_type=std_logic lab=HOLD2}
C {lab_pin.sym} 1550 580 3 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1550 700 3 0 {name=l140 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 1500 100 0 0 {name=xe3 wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l141 sig_type=std_logic lab=E3B}
C {lab_pin.sym} 1540 100 0 1 {name=l142 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1500 60 3 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 140 3 0 {name=l144 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 1750 340 0 0 {name=xe0 wn=1.6 wp=3.2 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 1710 340 0 0 {name=l145 sig_type=std_logic lab=E0B}
C {lab_pin.sym} 1790 340 0 1 {name=l146 sig_type=std_logic lab=E0}
C {lab_pin.sym} 1750 300 3 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1750 380 3 0 {name=l148 sig_type=std_logic lab=VSS}
C {prim/nand2.sym} 800 900 0 0 {name=xnlo wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {lab_pin.sym} 740 880 0 0 {name=l149 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 740 920 0 0 {name=l150 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 860 900 0 1 {name=l151 sig_type=std_logic lab=NLO}
C {lab_pin.sym} 800 860 3 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 940 3 0 {name=l153 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 1050 860 0 0 {name=xza wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 1010 860 0 0 {name=l154 sig_type=std_logic lab=N0A}
C {lab_pin.sym} 1090 860 0 1 {name=l155 sig_type=std_logic lab=ZA}
C {lab_pin.sym} 1050 820 3 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 900 3 0 {name=l157 sig_type=std_logic lab=VSS}
C {prim/inverter.sym} 1300 900 0 0 {name=xzb wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {lab_pin.sym} 1260 900 0 0 {name=l158 sig_type=std_logic lab=NLO}
C {lab_pin.sym} 1340 900 0 1 {name=l159 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 1300 860 3 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 940 3 0 {name=l161 sig_type=std_logic lab=VSS}
C {prim/tgate.sym} 1450 -100 0 0 {name=xt2fb wn=1.2 wp=2.0 l=0.13 spiceprefix=X}
C {lab_pin.sym} 1390 -100 0 0 {name=l310 sig_type=std_logic lab=V4}
C {lab_pin.sym} 1510 -100 0 1 {name=l311 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 1430 -60 3 0 {name=l312 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1430 -140 3 1 {name=l313 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1470 -140 3 1 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -60 3 0 {name=l315 sig_type=std_logic lab=VSS}
