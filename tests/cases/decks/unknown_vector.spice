unknown vector bench of the deck tests
va a 0 1.2
xdut a b divider
.control
op
wrdata point_c v(nonexistent)
.endc
.end
