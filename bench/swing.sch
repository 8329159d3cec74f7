v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {swing bench, each decoded path at 2 GHz, switches from 1011 and from 0101 to code 0000, and the decode of every non-zero code} -520 -420 0 0 0.5 0.5 {}
T {Driver} -320 -180 0 0 0.4 0.4 {}
T {Cell on its own supply} 260 -220 0 0 0.4 0.4 {}
T {Load as the input stage of a next cell} 700 -340 0 0 0.4 0.4 {}
T {Supplies and pulse source} -520 230 0 0 0.4 0.4 {}
T {Code sources} 180 230 0 0 0.4 0.4 {}
N -280 0 -300 0 {lab=src}
N -240 -40 -240 -60 {lab=vdrv}
N -240 40 -240 60 {lab=0}
N -200 0 -160 0 {lab=inb}
N -160 0 -120 0 {lab=inb}
N -80 -40 -80 -60 {lab=vdrv}
N -80 40 -80 60 {lab=0}
N -40 0 0 0 {lab=in}
N 0 0 240 0 {lab=in}
N 300 100 300 120 {lab=c3}
N 340 100 340 120 {lab=c2}
N 380 100 380 120 {lab=c1}
N 420 100 420 120 {lab=c0}
N 400 -100 400 -120 {lab=vddc}
N 500 100 500 120 {lab=0}
N 560 0 600 0 {lab=out}
N 600 0 760 0 {lab=out}
N 760 -200 740 -200 {lab=out}
N 840 -200 860 -200 {lab=load0}
N 800 -240 800 -260 {lab=vdrv}
N 800 -160 800 -140 {lab=0}
N 840 0 860 0 {lab=load1a}
N 800 -40 800 -60 {lab=vdrv}
N 800 40 800 60 {lab=0}
N 760 200 740 200 {lab=out}
N 840 200 860 200 {lab=load2}
N 800 160 800 140 {lab=vdrv}
N 800 240 800 260 {lab=0}
N -480 330 -480 310 {lab=vddc}
N -480 390 -480 410 {lab=0}
N -360 330 -360 310 {lab=vdrv}
N -360 390 -360 410 {lab=0}
N -240 330 -240 310 {lab=src}
N -240 390 -240 410 {lab=0}
N 200 330 200 310 {lab=c3}
N 200 390 200 410 {lab=0}
N 200 510 200 490 {lab=c2}
N 200 570 200 590 {lab=0}
N 200 690 200 670 {lab=c1}
N 200 750 200 770 {lab=0}
N 200 870 200 850 {lab=c0}
N 200 930 200 950 {lab=0}
C {prim/inverter.sym} -240 0 0 0 {name=xd1 wn=1.3 wp=2.6 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} -300 0 0 0 {name=l1 sig_type=std_logic lab=src}
C {lab_pin.sym} -240 -60 3 1 {name=l2 sig_type=std_logic lab=vdrv}
C {gnd.sym} -240 60 0 0 {name=l3 lab=0}
C {lab_pin.sym} -160 0 0 1 {name=l4 sig_type=std_logic lab=inb}
C {prim/inverter.sym} -80 0 0 0 {name=xd2 wn=2.4 wp=4.8 l=0.13 ng=4 spiceprefix=X}
C {lab_pin.sym} -80 -60 3 1 {name=l5 sig_type=std_logic lab=vdrv}
C {gnd.sym} -80 60 0 0 {name=l6 lab=0}
C {lab_pin.sym} 0 0 0 1 {name=l7 sig_type=std_logic lab=in}
C {delay_cell.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 300 120 3 0 {name=l8 sig_type=std_logic lab=c3}
C {lab_pin.sym} 340 120 3 0 {name=l9 sig_type=std_logic lab=c2}
C {lab_pin.sym} 380 120 3 0 {name=l10 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 120 3 0 {name=l11 sig_type=std_logic lab=c0}
C {lab_pin.sym} 400 -120 3 1 {name=l12 sig_type=std_logic lab=vddc}
C {gnd.sym} 500 120 0 0 {name=l13 lab=0}
C {lab_pin.sym} 600 0 0 1 {name=l14 sig_type=std_logic lab=out}
C {prim/inverter.sym} 800 -200 0 0 {name=xl0 wn=1.0 wp=2.0 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 740 -200 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 -200 0 1 {name=l16 sig_type=std_logic lab=load0}
C {lab_pin.sym} 800 -260 3 1 {name=l17 sig_type=std_logic lab=vdrv}
C {gnd.sym} 800 -140 0 0 {name=l18 lab=0}
C {prim/inverter.sym} 800 0 0 0 {name=xl1a wn=1.2 wp=2.4 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 860 0 0 1 {name=l19 sig_type=std_logic lab=load1a}
C {lab_pin.sym} 800 -60 3 1 {name=l20 sig_type=std_logic lab=vdrv}
C {gnd.sym} 800 60 0 0 {name=l21 lab=0}
C {prim/inverter.sym} 800 200 0 0 {name=xl2 wn=0.7 wp=1.4 l=0.13 ng=2 spiceprefix=X}
C {lab_pin.sym} 740 200 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 200 0 1 {name=l23 sig_type=std_logic lab=load2}
C {lab_pin.sym} 800 140 3 1 {name=l24 sig_type=std_logic lab=vdrv}
C {gnd.sym} 800 260 0 0 {name=l25 lab=0}
C {vsource.sym} -480 360 0 0 {name=vdut value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -480 310 3 1 {name=l26 sig_type=std_logic lab=vddc}
C {gnd.sym} -480 410 0 0 {name=l27 lab=0}
C {vsource.sym} -360 360 0 0 {name=vdrv value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -360 310 3 1 {name=l28 sig_type=std_logic lab=vdrv}
C {gnd.sym} -360 410 0 0 {name=l29 lab=0}
C {vsource.sym} -240 360 0 0 {name=vsrc value="pulse(0 \{vdd\} 100p 20p 20p \{per/2-20p\} \{per\})" savecurrent=false}
C {lab_pin.sym} -240 310 3 1 {name=l30 sig_type=std_logic lab=src}
C {gnd.sym} -240 410 0 0 {name=l31 lab=0}
C {vsource.sym} 200 360 0 0 {name=vc3 value="pwl(0 \{vdd*b3\} \{tsw\} \{vdd*b3\} \{tsw+20p\} \{vdd*a3\})" savecurrent=false}
C {lab_pin.sym} 200 310 3 1 {name=l32 sig_type=std_logic lab=c3}
C {gnd.sym} 200 410 0 0 {name=l33 lab=0}
C {vsource.sym} 200 540 0 0 {name=vc2 value="pwl(0 \{vdd*b2\} \{tsw\} \{vdd*b2\} \{tsw+20p\} \{vdd*a2\})" savecurrent=false}
C {lab_pin.sym} 200 490 3 1 {name=l34 sig_type=std_logic lab=c2}
C {gnd.sym} 200 590 0 0 {name=l35 lab=0}
C {vsource.sym} 200 720 0 0 {name=vc1 value="pwl(0 \{vdd*b1\} \{tsw\} \{vdd*b1\} \{tsw+20p\} \{vdd*a1\})" savecurrent=false}
C {lab_pin.sym} 200 670 3 1 {name=l36 sig_type=std_logic lab=c1}
C {gnd.sym} 200 770 0 0 {name=l37 lab=0}
C {vsource.sym} 200 900 0 0 {name=vc0 value="pwl(0 \{vdd*b0\} \{tsw\} \{vdd*b0\} \{tsw+20p\} \{vdd*a0\})" savecurrent=false}
C {lab_pin.sym} 200 850 3 1 {name=l38 sig_type=std_logic lab=c0}
C {gnd.sym} 200 950 0 0 {name=l39 lab=0}
C {code_shown.sym} 1100 -260 0 0 {name=params only_toplevel=false value=".param b3=0 b2=0 b1=0 b0=1
.param a3=0 a2=0 a1=0 a0=1
.param tsw=1u per=500p
.include $ROOT/bench/decode_points.spice"}
C {code_shown.sym} 1100 -120 0 0 {name=control only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames

* Run each decoded path at 2 GHz
foreach path 0010 0101 0110 0111 1001 1010 1011 1101 1110 1111
 strslice b3v $path 0 1
 strslice b2v $path 1 1
 strslice b1v $path 2 1
 strslice b0v $path 3 1
 alterparam b3=$b3v
 alterparam b2=$b2v
 alterparam b1=$b1v
 alterparam b0=$b0v
 reset
 tran 10p 3.2n
 wrdata swing_$path v(in) v(out)
 destroy all
end

* Switch each origin code to 0000 in a high phase of INT2
* The delay to INT2 spreads over the corners by more than that phase is
* wide, so no fixed switch time serves them all. Both origins are run
* because hold2 depends on all four bits while C1 alone enables the fast
* gate of multiplexer 2, so INT2 floats differently after each.
foreach origin 1011 0101
 strslice o3 $origin 0 1
 strslice o2 $origin 1 1
 strslice o1 $origin 2 1
 strslice o0 $origin 3 1

* Hold the origin code and find the middle of a high phase after 700 ps
 alterparam b3=$o3
 alterparam b2=$o2
 alterparam b1=$o1
 alterparam b0=$o0
 alterparam a3=$o3
 alterparam a2=$o2
 alterparam a1=$o1
 alterparam a0=$o0
 reset
 tran 10p 1.2n
 let phase = (v(xdut.int2) ge 0.9*v(vddc)) * (time ge 700p) * (time lt 1.2n)
 let switch = (vecmin(time + 1 - phase) + vecmax(time * phase))/2 - 10p
 alterparam tsw=$&switch
 destroy all

* Switch to 0000 there while IN keeps toggling
 alterparam a3=0
 alterparam a2=0
 alterparam a1=0
 alterparam a0=0
 reset
 tran 10p 3.5n
 wrdata swing_zero_$origin v(in) v(out) v(xdut.int2) v(c3) v(c2) v(c1) v(c0)
 destroy all
end
.endc"}
