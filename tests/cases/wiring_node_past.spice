* INT1 at 2.71 fF in two pieces, just past a 2.7 fF limit
.subckt node_past IN INT1 VSS
Cw0 INT1__p1 VSS 2.0f
Cw1 INT1__p2 VSS 0.5f
Cw2 INT1__p1 IN 210a
Cw3 IN VSS 1f
.ends
