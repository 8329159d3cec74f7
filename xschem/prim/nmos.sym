v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name @@D @@G @@S @@B sg13_lv_nmos w=@w\\\\u l=@l\\\\u ng=1 m=1"
template="name=x1 w=0.3 l=0.13 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 0 -10 0 {}
L 4 -10 -15 -10 15 {}
L 4 0 -20 0 20 {}
L 4 0 -15 20 -15 {}
L 4 20 -15 20 -40 {}
L 4 0 15 20 15 {}
L 4 20 15 20 40 {}
L 4 0 0 40 0 {}
L 4 12 10 20 15 {}
L 4 12 20 20 15 {}
L 4 -25 -30 30 -30 {dash=3}
L 4 30 -30 30 30 {dash=3}
L 4 30 30 -25 30 {dash=3}
L 4 -25 30 -25 -30 {dash=3}
B 5 17.5 -42.5 22.5 -37.5 {name=D dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 17.5 37.5 22.5 42.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
T {@name} 34 -28 0 0 0.2 0.2 {}
T {@w/@l} 34 8 0 0 0.15 0.15 {}
