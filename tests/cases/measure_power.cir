Switched capacitor on the measured supply

vdut vdd 0 1.2
vin in 0 pulse(0 1.2 130p 20p 20p 480p 1n)
vdischarge discharge 0 pulse(1.2 0 90p 20p 20p 560p 1n)
scharge vdd out in 0 ideal
sdischarge out 0 discharge 0 ideal
cload out 0 1p
.model ideal sw vt=0.6 vh=0 ron=50 roff=1e12

.control
set num_threads=1
tran 5p 4n
set wr_singlescale
set wr_vecnames
wrdata delay_1g_power v(in) v(out) i(vdut)
.endc
.end
