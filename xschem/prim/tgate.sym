v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name\\\\_N @@B @@EN @@A @@VSS sg13_lv_nmos w=@wn\\\\u l=@l\\\\u ng=1 m=1
@spiceprefix@name\\\\_P @@B @@ENB @@A @@VDD sg13_lv_pmos w=@wp\\\\u l=@l\\\\u ng=1 m=1"
template="name=x1 wn=0.72 wp=1.2 l=0.13 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 0 -20 0 {}
L 4 20 0 60 0 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 20 0 {}
L 4 -20 15 20 0 {}
L 4 20 -15 20 15 {}
L 4 20 -15 -20 0 {}
L 4 20 15 -20 0 {}
L 4 -20 -40 -20 -25 {}
L 4 -20 -25 0 -25 {}
L 4 0 -25 0 -18 {}
A 4 0 -13 5 0 360 {}
L 4 -20 40 -20 20 {}
L 4 -20 20 0 20 {}
L 4 0 20 0 8 {}
L 4 20 -40 20 -30 {}
L 4 20 30 20 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=EN dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=ENB dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=VDD dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=VSS dir=inout}
T {@name} 30 -36 0 0 0.2 0.2 {}
T {@wn/@wp l=@l} 30 24 0 0 0.15 0.15 {}
T {EN} -34 26 0 0 0.12 0.12 {}
T {ENB} -40 -36 0 0 0.12 0.12 {}
