v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {chained swing bench, each coarse path driven by a delay cell at code 0010 and loaded by a whole cell at code 0010, at 1 GHz and then 2 GHz} -720 -420 0 0 0.5 0.5 {}
T {Driver and driving cell} -700 -180 0 0 0.4 0.4 {}
T {Cell on its own supply} 260 -220 0 0 0.4 0.4 {}
T {Load as a next cell} 860 -220 0 0 0.4 0.4 {}
T {Supplies and pulse source} -720 230 0 0 0.4 0.4 {}
T {Code sources} 180 230 0 0 0.4 0.4 {}
C {prim/inverter.sym} -640 0 0 0 {name=xd1 wn=1.3 wp=2.6 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} -680 0 0 0 {name=l1 sig_type=std_logic lab=src}
C {lab_pin.sym} -640 -40 3 1 {name=l2 sig_type=std_logic lab=vdrv}
C {gnd.sym} -640 40 0 0 {name=l3 lab=0}
C {lab_pin.sym} -600 0 0 1 {name=l4 sig_type=std_logic lab=dinb}
C {prim/inverter.sym} -480 0 0 0 {name=xd2 wn=2.4 wp=4.8 l=0.13 ng=4 spiceprefix=X}
C {lab_pin.sym} -520 0 0 0 {name=l5 sig_type=std_logic lab=dinb}
C {lab_pin.sym} -480 -40 3 1 {name=l6 sig_type=std_logic lab=vdrv}
C {gnd.sym} -480 40 0 0 {name=l7 lab=0}
C {lab_pin.sym} -440 0 0 1 {name=l8 sig_type=std_logic lab=din}
C {delay_cell.sym} -200 0 0 0 {name=xdrv}
C {lab_pin.sym} -360 0 0 0 {name=l9 sig_type=std_logic lab=din}
C {lab_pin.sym} -40 0 0 1 {name=l10 sig_type=std_logic lab=in}
C {gnd.sym} -300 100 0 0 {name=l11 lab=0}
C {gnd.sym} -260 100 0 0 {name=l12 lab=0}
C {lab_pin.sym} -220 100 3 0 {name=l13 sig_type=std_logic lab=vdrvc}
C {gnd.sym} -180 100 0 0 {name=l14 lab=0}
C {lab_pin.sym} -200 -100 3 1 {name=l15 sig_type=std_logic lab=vdrvc}
C {gnd.sym} -100 100 0 0 {name=l16 lab=0}
C {delay_cell.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 240 0 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 0 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 100 3 0 {name=l19 sig_type=std_logic lab=c3}
C {lab_pin.sym} 340 100 3 0 {name=l20 sig_type=std_logic lab=c2}
C {lab_pin.sym} 380 100 3 0 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 100 3 0 {name=l22 sig_type=std_logic lab=c0}
C {lab_pin.sym} 400 -100 3 1 {name=l23 sig_type=std_logic lab=vddc}
C {gnd.sym} 500 100 0 0 {name=l24 lab=0}
C {delay_cell.sym} 1000 0 0 0 {name=xload}
C {lab_pin.sym} 840 0 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1160 0 0 1 {name=l26 sig_type=std_logic lab=loadout}
C {gnd.sym} 900 100 0 0 {name=l27 lab=0}
C {gnd.sym} 940 100 0 0 {name=l28 lab=0}
C {lab_pin.sym} 980 100 3 0 {name=l29 sig_type=std_logic lab=vloadc}
C {gnd.sym} 1020 100 0 0 {name=l30 lab=0}
C {lab_pin.sym} 1000 -100 3 1 {name=l31 sig_type=std_logic lab=vloadc}
C {gnd.sym} 1100 100 0 0 {name=l32 lab=0}
C {capa.sym} 1240 30 0 0 {name=cload m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 0 3 1 {name=l33 sig_type=std_logic lab=loadout}
C {gnd.sym} 1240 60 0 0 {name=l34 lab=0}
C {vsource.sym} -680 360 0 0 {name=vdut value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -680 330 3 1 {name=l35 sig_type=std_logic lab=vddc}
C {gnd.sym} -680 390 0 0 {name=l36 lab=0}
C {vsource.sym} -560 360 0 0 {name=vdrv value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -560 330 3 1 {name=l37 sig_type=std_logic lab=vdrv}
C {gnd.sym} -560 390 0 0 {name=l38 lab=0}
C {vsource.sym} -440 360 0 0 {name=vdrvc value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -440 330 3 1 {name=l39 sig_type=std_logic lab=vdrvc}
C {gnd.sym} -440 390 0 0 {name=l40 lab=0}
C {vsource.sym} -320 360 0 0 {name=vloadc value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -320 330 3 1 {name=l41 sig_type=std_logic lab=vloadc}
C {gnd.sym} -320 390 0 0 {name=l42 lab=0}
C {vsource.sym} -200 360 0 0 {name=vsrc value="pulse(0 \{vdd\} 100p 40p 40p \{per1/2-40p\} \{per1\} \{cycles1\})" savecurrent=false}
C {lab_pin.sym} -200 330 3 1 {name=l43 sig_type=std_logic lab=src}
C {lab_pin.sym} -200 390 3 0 {name=l44 sig_type=std_logic lab=src2g}
C {vsource.sym} -200 480 0 0 {name=vsrc2 value="pulse(0 \{vdd\} \{100p+cycles1*per1\} 40p 40p \{per2/2-40p\} \{per2\})" savecurrent=false}
C {lab_pin.sym} -200 450 3 1 {name=l45 sig_type=std_logic lab=src2g}
C {gnd.sym} -200 510 0 0 {name=l46 lab=0}
C {vsource.sym} 200 360 0 0 {name=vc3 value="\{vdd*b3\}" savecurrent=false}
C {lab_pin.sym} 200 330 3 1 {name=l47 sig_type=std_logic lab=c3}
C {gnd.sym} 200 390 0 0 {name=l48 lab=0}
C {vsource.sym} 320 360 0 0 {name=vc2 value="\{vdd*b2\}" savecurrent=false}
C {lab_pin.sym} 320 330 3 1 {name=l49 sig_type=std_logic lab=c2}
C {gnd.sym} 320 390 0 0 {name=l50 lab=0}
C {vsource.sym} 440 360 0 0 {name=vc1 value="\{vdd*b1\}" savecurrent=false}
C {lab_pin.sym} 440 330 3 1 {name=l51 sig_type=std_logic lab=c1}
C {gnd.sym} 440 390 0 0 {name=l52 lab=0}
C {vsource.sym} 560 360 0 0 {name=vc0 value="\{vdd*b0\}" savecurrent=false}
C {lab_pin.sym} 560 330 3 1 {name=l53 sig_type=std_logic lab=c0}
C {gnd.sym} 560 390 0 0 {name=l54 lab=0}
C {code_shown.sym} 1100 -460 0 0 {name=params only_toplevel=false value=".param b3=0 b2=1 b1=0 b0=1
.param per1=1n cycles1=3 per2=500p"}
C {code_shown.sym} 1100 -360 0 0 {name=control only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames

* Run each coarse path, long enough for two settled 2 GHz cycles after the driving cell's delay
foreach path 0101 0111 1001 1101
 strslice b3v $path 0 1
 strslice b2v $path 1 1
 strslice b1v $path 2 1
 strslice b0v $path 3 1
 alterparam b3=$b3v
 alterparam b2=$b2v
 alterparam b1=$b1v
 alterparam b0=$b0v
 reset
 tran 10p 6.6n
 wrdata swing_chain_$path v(in) v(out)
 destroy all
end
.endc"}
