divider bench of the deck tests
** root $ROOT
va a 0 1.2
xdut a b divider
.subckt divider top mid
r1 top mid 1k
r2 mid 0 1k
.ends
.control
op
wrdata point_b v(b)
.endc
.end
