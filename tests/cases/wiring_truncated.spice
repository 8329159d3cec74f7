* a netlist cut off before its .ends
.subckt truncated A VSS
Cw0 A VSS 1.0f
Cw1 A VSS 0.5f
