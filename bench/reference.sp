gosmix reference core held active from a steady supply, the settled levels of the macro benches
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-3

* the core is the first element that draws mismatch, as in the macro, so a sample gets the same devices
x1 rf lo iref bias_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
vdd vdd 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f
xbias_on bias_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo
xrf 0 rf port_50
xlo 0 lo port_50
xloadp ifp lp if_load
xloadn ifn ln if_load

.save i(vdd) v(ifp) v(ifn)

.control
tran 1n 400n 0 2n
let idd_ref = -i(vdd)
let cmv_ref = (v(ifp) + v(ifn)) / 2
set wr_singlescale
set wr_vecnames
wrdata reference.dat idd_ref cmv_ref
.endc
.end
