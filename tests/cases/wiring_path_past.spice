* a three-net path at 8.01 fF, with the IN to V2 coupling counted once
.subckt path_past IN V2 OUT VSS
Cw0 IN VSS 3f
Cw1 V2 VSS 2f
Cw2 IN__p1 V2__p1 0.5f
Cw3 OUT VSS 2.51f
.ends
