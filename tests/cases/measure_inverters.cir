Two kit inverters with unequal edges

.lib cornerMOSlv.lib mos_tt

vdut vdd 0 1.2
vin in 0 pulse(0 1.2 100p 20p 20p 480p 1n)

* Weak first pull-up, so OUT falls later than it rises
xn1 mid in 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xp1 mid in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xn2 out mid 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
cmid mid 0 5f
cout out 0 10f

.control
set num_threads=1
tran 5p 4n
set wr_singlescale
set wr_vecnames
wrdata delay_1g_inverters v(in) v(out) i(vdut)
meas tran rise_delay trig v(in) val=0.6 rise=2 targ v(out) val=0.6 rise=2
meas tran fall_delay trig v(in) val=0.6 fall=2 targ v(out) val=0.6 fall=2
echo meas rise $&rise_delay fall $&fall_delay
.endc
.end
