* INT1 at 2.69 fF in two pieces, just inside a 2.7 fF limit
.subckt node_inside IN INT1 VSS
Cw0 INT1__p1 VSS 2.0f
Cw1 INT1__p2 VSS 0.5f
Cw2 INT1__p1 IN 190a
Cw3 IN VSS 1f
.ends
