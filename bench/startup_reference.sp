gosmix reference core held active from a steady supply, for the start-up benches
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f
xbias_on bias_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo
xrf 0 rf port_50
xlo 0 lo port_50
x1 rf lo iref bias_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

.save i(vdd)

.control
tran 1n 400n 0 2n
let idd_ref = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata reference.dat idd_ref
.endc
.end
