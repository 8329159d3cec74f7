v {xschem version=3.4.7 file_version=1.2
}
C {ipin.sym} -380 -720 0 0 {name=p1 lab=IN}
