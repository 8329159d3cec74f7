own models bench of the deck tests
.lib cornerMOSlv.lib mos_tt
va a 0 1.2
xdut a b divider
.end
