mean on-resistance of the delay cell's transmission gates
* Run from a folder that holds the kit's .spiceinit, which puts the model
* folder on the source path:  make gate-ron
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vcm=0.6 vstep=0.01

* Gates fully on, each with its own pair of sources
vdd vdd 0 1.2
vaf1 af1 0 {vcm}
vbf1 bf1 0 {vcm+vstep}
xf1n af1 vdd bf1 0 sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
xf1p af1 0 bf1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
vaf2 af2 0 {vcm}
vbf2 bf2 0 {vcm+vstep}
xf2n af2 vdd bf2 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xf2p af2 0 bf2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
vas1 as1 0 {vcm}
vbs1 bs1 0 {vcm+vstep}
xs1n as1 vdd bs1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs1p as1 0 bs1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
vas2 as2 0 {vcm}
vbs2 bs2 0 {vcm+vstep}
xs2n as2 vdd bs2 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
xs2p as2 0 bs2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1

.control
let fast1 = 0
let fast2 = 0
let slow1 = 0
let slow2 = 0
let count = 0

* Average over the common-mode range
foreach level 0.005 0.105 0.205 0.305 0.405 0.505 0.605 0.705 0.805 0.905 1.005 1.105 1.185
  alterparam vcm = $level
  reset
  op
  let fast1 = fast1 + 0.01/abs(i(vbf1))
  let fast2 = fast2 + 0.01/abs(i(vbf2))
  let slow1 = slow1 + 0.01/abs(i(vbs1))
  let slow2 = slow2 + 0.01/abs(i(vbs2))
  let count = count + 1
end

let r0_mux1_ohm = fast1/count
let r0_mux2_ohm = fast2/count
let r1_mux1_ohm = slow1/count
let r1_mux2_ohm = slow2/count
let ratio_mux1 = r1_mux1_ohm/r0_mux1_ohm
let ratio_mux2 = r1_mux2_ohm/r0_mux2_ohm
print r0_mux1_ohm r0_mux2_ohm r1_mux1_ohm r1_mux2_ohm ratio_mux1 ratio_mux2
.endc
.end
