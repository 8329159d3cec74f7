open cell bench of the deck tests
va a 0 1.2
xdut a b divider
.subckt divider top mid
r1 top mid 1k
