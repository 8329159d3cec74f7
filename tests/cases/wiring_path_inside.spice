* a three-net path at 7.99 fF, with the IN to V2 coupling counted once
.subckt path_inside IN V2 OUT VSS
Cw0 IN VSS 3f
Cw1 V2 VSS 2f
Cw2 IN__p1 V2__p1 0.5f
Cw3 OUT VSS 2.49f
.ends
