v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name\\\\_NA @name\\\\_mid @@A @@VSS @@VSS sg13_lv_nmos w=@wn\\\\u l=@l\\\\u ng=1 m=1
@spiceprefix@name\\\\_NB @@Y @@B @name\\\\_mid @@VSS sg13_lv_nmos w=@wn\\\\u l=@l\\\\u ng=1 m=1
@spiceprefix@name\\\\_PA @@Y @@A @@VDD @@VDD sg13_lv_pmos w=@wp\\\\u l=@l\\\\u ng=1 m=1
@spiceprefix@name\\\\_PB @@Y @@B @@VDD @@VDD sg13_lv_pmos w=@wp\\\\u l=@l\\\\u ng=1 m=1"
template="name=x1 wn=0.6 wp=0.6 l=0.13 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 0 -25 {}
L 4 -30 25 0 25 {}
A 4 0 0 25 270 180 {}
A 4 30 0 5 180 360 {}
L 4 35 0 60 0 {}
L 4 0 -40 0 -25 {}
L 4 0 25 0 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 10 -36 0 0 0.2 0.2 {}
T {@wn/@wp l=@l} 10 28 0 0 0.15 0.15 {}
T {A} -52 -34 0 0 0.15 0.15 {}
T {B} -52 6 0 0 0.15 0.15 {}
