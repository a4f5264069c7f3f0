gosmix reference core held active from a steady supply, the settled levels of the macro benches
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include bench/environment.spice
* klu: the default sparse solver took three times as long per iteration on the sequencer at slow_cold;
* one run with a scratch sequencer netlist stopped at its release with 'timestep too small' at node clk
.option method=gear reltol=1e-3 klu

* the core is the first element that draws mismatch, as in the macro, so a sample gets the same devices
x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
vdd vdd 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo
xrf 0 rf port_50
xlo 0 lo port_50
xloadp ifp lp if_load
xloadn ifn ln if_load

* a sequencer that has been awake before runs into its final state, so that its current
* there is in the settled supply current
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
cpad_clk clk 0 150f
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xpor_off por_ref vdd 0 sg13g2_tielo
xcm_ok cm_ok_ref vdd 0 sg13g2_tiehi
xseq clk pd por_ref cm_ok_ref bias_ref buf_ref clamp_ref ready_ref vdd 0 gosmix_seq

.save i(vdd) v(ifp) v(ifn) v(x1.fcm) v(ready_ref) v(vdd)

.control
tran 1n 400n 0 2n
let idd_ref = -i(vdd)
let cmv_ref = (v(ifp) + v(ifn)) / 2
let fcm_ref = v(x1.fcm)
let ready_ref = v(ready_ref)
let vdd_ref = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata reference.dat idd_ref cmv_ref fcm_ref ready_ref vdd_ref
.endc
.end
