* a netlist with no capacitor
.subckt none A VSS
Rw0 A VSS 10
.ends
