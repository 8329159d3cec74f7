RC low pass on the chained swing schedule

* 1 GHz for three cycles from 100 ps, then 2 GHz from 3100 ps
vsrc in mid pulse(0 1.2 100p 1p 1p 499p 1n 3)
vsrc2 mid 0 pulse(0 1.2 3100p 1p 1p 249p 500p)

* Time constant 200 ps
r1 in out 10k
c1 out 0 20f

.control
tran 1p 6.6n 0 1p
set wr_singlescale
set wr_vecnames
wrdata swing_chain_rc v(in) v(out)
.endc
.end
