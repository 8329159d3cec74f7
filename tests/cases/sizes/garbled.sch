v {xschem version=3.4.7 file_version=1.2
}
C {ipin.sym} -380 -720 0 0 {name=p1 lab=IN}
C {prim/inverter.sym} 200 -720 0 0 {name=xa wn=0.6x wp=1.25 l=0.13 ng=2 spiceprefix=X}
C {prim/tgate.sym} 900 -720 0 0 {name=xt wn=0.72 wp=1.2 l=0.25 spiceprefix=X}
C {prim/nand2.sym} 800 120 0 0 {name=xn wn=0.9 wp=0.9 l=0.13 spiceprefix=X}
C {prim/nmos.sym} 1100 -460 0 0 {name=xh w=0.3 l=0.13 spiceprefix=X}
