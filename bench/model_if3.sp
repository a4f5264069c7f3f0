gosmix model fit, if amplifier and followers, two tones at 500 and 600 mhz from tp and tn
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref 0 iref 50u
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

xrf 0 rf port_50
xlo 0 lo port_50
xrfin rf vg rfp rfn 0 gosmix_rfin
xloin lo vcm lop lon 0 gosmix_loin

* each tone at the tia output level of two -25 dbm rf tones (tone_v, differential, set by the fit)
xqt lop lon rfp rfn sp sn to ton to ton tcm tcm vcm ib_tia vdd_tia 0 gosmix_quadtia
vtp1 tpm to dc 0 sin(0 {tone_v / 2} 500meg)
vtp2 tp tpm dc 0 sin(0 {tone_v / 2} 600meg)
vtn1 tnm ton dc 0 sin(0 {-tone_v / 2} 500meg)
vtn2 tn tnm dc 0 sin(0 {-tone_v / 2} 600meg)
xif tp tn fcm fcm iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcm gm gm ib_tia vdd_tia vdd 0 gosmix_ifchain
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(ifp) v(ifn)

.control
set num_threads=1
tran 5p 13n 0 10p
let out = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata model_if3.dat out
echo "f1_hz = 500e6" > model_if3.par
echo "f2_hz = 600e6" >> model_if3.par
echo "im3_lo_hz = 400e6" >> model_if3.par
echo "im3_hi_hz = 700e6" >> model_if3.par
echo "pad_f = 150e-15" >> model_if3.par
echo "couple_f = 10e-9" >> model_if3.par
echo "rload_ohm = 50" >> model_if3.par
echo "t_start_ns = 3" >> model_if3.par
echo "t_stop_ns = 13" >> model_if3.par
.endc
.end
