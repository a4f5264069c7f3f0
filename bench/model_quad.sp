gosmix model fit, quad and tia, gates driven around vg at eight rf tones, lo through its port and balun
.include spice/gosmix_core.spice
.include bench/environment.spice
* on one mismatch sample at -40 c the direct newton attempt led gmin and source stepping astray,
* so it is skipped, as in the mismatch bench
.option method=gear reltol=1e-4 noopiter

vdd vdd 0 {vdd}
iref 0 iref 50u
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50
xloin lo vcm lop lon 0 gosmix_loin

* 10 mv differential a tone at lo + 0.5 to 4 ghz, schroeder phases
vg1 rfp g1 dc 0 sin(0 5m 28.5g 0 0 0)
vg2 g1 g2 dc 0 sin(0 5m 29.0g 0 0 315)
vg3 g2 g3 dc 0 sin(0 5m 29.5g 0 0 225)
vg4 g3 g4 dc 0 sin(0 5m 30.0g 0 0 90)
vg5 g4 g5 dc 0 sin(0 5m 30.5g 0 0 270)
vg6 g5 g6 dc 0 sin(0 5m 31.0g 0 0 45)
vg7 g6 g7 dc 0 sin(0 5m 31.5g 0 0 135)
vg8 g7 vg dc 0 sin(0 5m 32.0g 0 0 180)
egate rfn vg vg rfp 1

xqt lop lon rfp rfn sp sn tp tn tp tn tcm tcm vcm ib_tia vdd_tia 0 gosmix_quadtia
xif tp tn fcm fcm iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcm gm gm ib_tia vdd_tia vdd 0 gosmix_ifchain
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(lop) v(lon) v(rfp) v(rfn) v(tp) v(tn) v(lo) v(lo_src)

.control
set num_threads=1
tran 0.5p 4n 0 0.9p
let drain = v(lop) - v(lon)
let gate = v(rfp) - v(rfn)
let tia = v(tp) - v(tn)
let lo = v(lo)
let lo_source = v(lo_src)
set wr_singlescale
set wr_vecnames
wrdata model_quad.dat drain gate tia lo lo_source
echo "lo_hz = 28e9" > model_quad.par
echo "if_start_hz = 0.5e9" >> model_quad.par
echo "if_step_hz = 0.5e9" >> model_quad.par
echo "if_count = 8" >> model_quad.par
echo "source_ohm = 50" >> model_quad.par
echo "pad_f = 150e-15" >> model_quad.par
echo "t_start_ns = 2" >> model_quad.par
echo "t_stop_ns = 4" >> model_quad.par
.endc
.end
