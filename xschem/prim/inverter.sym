v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name\\\\_N @@OUT @@IN @@VSS @@VSS sg13_lv_nmos w=@wn\\\\u l=@l\\\\u ng=@ng m=1
@spiceprefix@name\\\\_P @@OUT @@IN @@VDD @@VDD sg13_lv_pmos w=@wp\\\\u l=@l\\\\u ng=@ng m=1"
template="name=x1 wn=0.6 wp=1.2 l=0.13 ng=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
A 4 25 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=IN dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=OUT dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 10 -36 0 0 0.2 0.2 {}
T {@wn/@wp} 10 16 0 0 0.15 0.15 {}
T {l=@l ng=@ng} 10 28 0 0 0.15 0.15 {}
