* a capacitor whose value is not a number
.subckt garbled A VSS
Cw0 A VSS 1.0q
.ends
