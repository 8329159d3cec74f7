* INT1 at exactly 2.7 fF, summed from three capacitors
.subckt node_at IN INT1 VSS
Cw0 INT1__p1 VSS 2.0f
Cw1 INT1__p2 VSS 0.5f
Cw2 INT1__p1 IN 0.2f
Cw3 IN VSS 1f
.ends
