* a capacitor line with one node
.subckt short A VSS
Cw0 A 1.0f
.ends
