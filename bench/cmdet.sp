gosmix cm_ok detector alone, window edges from dc sweeps of a - b both ways at two common modes, supply current with en low
.option method=gear reltol=1e-4

.param cm=0.32 sense=1

vdd vdd 0 {vdd}
ven en 0 {vdd}

* the macro's bias cell on the 50 ua reference, on a supply of its own so that i(vdd) is the
* detector's; each current output goes into its load's diode
vdd_bias vdd_bias 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f
xbias iref vdd_bias vg vcm vcm gm gm vifcm ib_tia ib_if ib_buf vdd_tia vdd_if vdd_bias 0 gosmix_bias
xload_tia ib_tia ib_tia vdd_bias vdd_bias sg13_lv_pmos w=16u l=0.26u ng=4 m=1
xload_if ib_if ib_if 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 m=1
xload_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.26u ng=1 m=1

* a - b = sense * v(d), split evenly about the common mode
vcm cm 0 {cm}
vd d 0 0
ea a cm d 0 {0.5*sense}
eb b cm d 0 {-0.5*sense}

x1 a b iref en cm_ok vdd 0 gosmix_cmdet

* sense = -1 sweeps the difference downwards, so the falling edges of a hysteresis are seen
.control
set wr_singlescale
set wr_vecnames
alterparam cm=0.32
alterparam sense=1
reset
dc vd -20m 20m 0.1m
alterparam sense=-1
reset
dc vd -20m 20m 0.1m
alterparam cm=0.45
alterparam sense=1
reset
dc vd -20m 20m 0.1m
alterparam sense=-1
reset
dc vd -20m 20m 0.1m

let diff = dc4.v(d)
setscale diff
let ok_up_320 = dc1.v(cm_ok)
let ok_down_320 = dc2.v(cm_ok)
let ok_up_450 = dc3.v(cm_ok)
let ok_down_450 = dc4.v(cm_ok)
let idd = -dc1.i(vdd)
wrdata cmdet.dat ok_up_320 ok_down_320 ok_up_450 ok_down_450 idd
let vsupply = dc1.v(vdd)[0]
echo "vdd = $&vsupply" > cmdet.par

* supply current with en low, averaged over the second half of a transient
alter ven dc 0
tran 0.5n 200n 100n
linearize i(vdd)
let off_current = -mean(i(vdd))
echo "off_idd_a = $&off_current" >> cmdet.par
.endc
.end
