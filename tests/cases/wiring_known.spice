* two nets in pieces, coupled to each other and to the supplies
.subckt known A B VSS
Cw0 A__p1 VSS 1.0f
Cw1 A__p2 VSS 0.5e-15
Cw2 A__p1 B__p1 250a
Cw3 B__p1 VSS 2f
Cw4 A__p1 A__p2 9f
Rw0 A__p1 A__p2 12.5
.ends
