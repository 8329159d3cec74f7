* INT1 at 3.2 fF and INT2 at 2.9 fF, the worse one first
.subckt two_over_first INT1 INT2 VSS
Cw0 INT1 VSS 3.2f
Cw1 INT2 VSS 2.9f
.ends
