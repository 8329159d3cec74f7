v {xschem version=3.4.7 file_version=1.2
}
C {ipin.sym} -380 -720 0 0 {name=p1 lab=IN}
C {prim/inverter.sym} 200 -720 0 0 {name=xv0 wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X}
C {prim/tgate.sym} 900 -720 0 0 {name=xt1f wn=0.72 wp=1.2 l=0.13 spiceprefix=X}
C {prim/tgate.sym} 900 -500 0 0 {name=xt1s wn=0.6 wp=1.2 l=0.13 spiceprefix=X}
C {prim/tgate.sym} 1450 -720 0 0 {name=xt2s wn=0.45 wp=0.9 l=0.13 spiceprefix=X}
C {prim/tgate.sym} 1450 -280 0 0 {name=xt2f wn=0.4 wp=0.8 l=0.13 spiceprefix=X}
C {prim/tgate.sym} 1450 -100 0 0 {name=xt2fb wn=0.4 wp=0.8 l=0.13 spiceprefix=X}
