gosmix core held in its overlap state, settle detector against the settled clamp current
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

* the core is the first element that draws mismatch, as in the macro, so a sample gets the same devices
x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
vdd vdd 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f
* bias, followers and clamp all on, as between buf_en and the clamp release
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_on clamp_en vdd 0 sg13g2_tiehi
xrf 0 rf port_50
xlo 0 lo port_50
xloadp ifp lp if_load
xloadn ifn ln if_load
ccm_ok cm_ok 0 20f

.control
op
let cm_ok_frac = v(cm_ok) / v(vdd)
let clamp_sense = 1e3 * (v(x1.xifchain.vsw) - v(x1.xifchain.vclamp))
echo "cm_ok_frac = $&cm_ok_frac"
echo "clamp_sense_mv = $&clamp_sense"
.endc
.end
