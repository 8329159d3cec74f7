v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -140 -80 140 -80 {}
L 4 140 -80 140 80 {}
L 4 140 80 -140 80 {}
L 4 -140 80 -140 -80 {}
L 4 -160 0 -140 0 {}
L 4 140 0 160 0 {}
L 4 0 -100 0 -80 {}
L 4 -100 80 -100 100 {}
L 4 -60 80 -60 100 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 100 80 100 100 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=IN dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=C3 dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=C2 dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=C1 dir=in}
B 5 17.5 97.5 22.5 102.5 {name=C0 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 145 -100 0 0 0.25 0.25 {}
T {IN} -132 -8 0 0 0.2 0.2 {}
T {OUT} 132 -8 0 1 0.2 0.2 {}
T {VDD} 6 -74 0 0 0.2 0.2 {}
T {C3} -108 56 0 0 0.2 0.2 {}
T {C2} -68 56 0 0 0.2 0.2 {}
T {C1} -28 56 0 0 0.2 0.2 {}
T {C0} 12 56 0 0 0.2 0.2 {}
T {VSS} 88 56 0 0 0.2 0.2 {}
T {C[3:0]} -80 30 0 0 0.2 0.2 {}
