gosmix mismatch sample, if and tia offsets, quad idle current, tia transimpedance
.include spice/gosmix_core.spice
.include bench/environment.spice
* the op converges by gmin stepping here, so the direct newton attempt is skipped
.option method=gear reltol=1e-4 noopiter

vdd vdd 0 {vdd}
iref 0 iref 50u
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* rf and lo quiet; the loops joined as in gosmix_core
xrf 0 rf port_50
xlo 0 lo port_50
xrfin rf vg rfp rfn 0 gosmix_rfin
xloin lo vcm lop lon 0 gosmix_loin
xqt lop lon rfp rfn sp sn tp tn tp tn tcm tcm vcm ib_tia vdd_tia 0 gosmix_quadtia
*quad-root xqt
xif tp tn fcm fcm iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcm gm gm ib_tia vdd_tia vdd 0 gosmix_ifchain
xloadp ifp lp if_load
xloadn ifn ln if_load

* differential test current into the tia inputs
itest_p 0 sp dc 0 ac 0.5
itest_n 0 sn dc 0 ac -0.5

.control
op
let offset = v(ifp) - v(ifn)
echo "offset_v = $&offset"
let tia_offset = v(tp) - v(tn)
echo "tia_offset_v = $&tia_offset"
*quad let quad_id_{n} = {ids}
*quad echo "quad_id_{n} = $&quad_id_{n}"
ac lin 1 500meg 500meg
let zt = mag(v(tp) - v(tn))
echo "zt_ohm = $&zt"
.endc
.end
