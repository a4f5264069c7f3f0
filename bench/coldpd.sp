gosmix start-up with power-down low through a 1 us supply ramp, against an active reference core
.include spice/gosmix_core.spice
.include spice/gosmix.spice
.include bench/environment.spice
* reltol 1e-3 is enough for settling to 2% and 10 mV and halves the run time
.option method=gear reltol=1e-3

* supply ramp for the macro, steady supply for the reference core
vdd vdd 0 pwl(0 0 1u {vdd})
vref vdd_ref 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f

* clock from 50 ohm with 100 ps edges, power-down held low
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

xrf 0 rf port_50
xlo 0 lo port_50
x1 rf lo iref clk pd ifp ifn ready vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

* reference core held active
iref_ref 0 iref_ref 50u
cpad_iref_ref iref_ref 0 150f
xref_on bias_ref vdd_ref 0 sg13g2_tiehi
xref_off clamp_ref vdd_ref 0 sg13g2_tielo
xrf_ref 0 rf_ref port_50
xlo_ref 0 lo_ref port_50
xref rf_ref lo_ref iref_ref bias_ref clamp_ref cm_ok_ref por_ref ifp_ref ifn_ref vdd_ref 0 gosmix_core
xloadp_ref ifp_ref lp_ref if_load
xloadn_ref ifn_ref ln_ref if_load

.save v(ifp) v(ifn) v(ready) v(vdd_ref) i(vdd) i(vref)

.control
tran 1n 12u 0 2n
let idd = -i(vdd)
let idd_ref = -i(vref)
let cmv = (v(ifp) + v(ifn)) / 2
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata startup.dat idd idd_ref cmv ready
echo "t_release_ns = 1000" > startup.par
echo "t_clk_ns = 10" >> startup.par
let vsupply = mean(v(vdd_ref))
echo "vdd = $&vsupply" >> startup.par
.endc
.end
