* INT2 at 3.2 fF and INT1 at 2.9 fF, the worse one second in the report
.subckt two_over_second INT1 INT2 VSS
Cw0 INT2 VSS 3.2f
Cw1 INT1 VSS 2.9f
.ends
