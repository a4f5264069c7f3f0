gosmix model fit, if amplifier and followers into the pin loads, ac from tp and tn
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

* the tia closes its loops on its own outputs, and the if amplifier's inputs sit on them
xqt lop lon rfp rfn sp sn to ton to ton tcm tcm vcm ib_tia vdd_tia 0 gosmix_quadtia
vtp tp to dc 0 ac 0.5
vtn tn ton dc 0 ac -0.5
xif tp tn fcm fcm iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcm gm gm ib_tia vdd_tia vdd 0 gosmix_ifchain
xloadp ifp lp if_load
xloadn ifn ln if_load

* differential test current into the pins for their impedance
iinp 0 ifp dc 0 ac 0
iinn 0 ifn dc 0 ac 0

.control
set num_threads=1
op
let level = v(ifp)
echo "level_v = $&level" > model_if.par
ac dec 20 1meg 20g
let forward = (v(ifp) - v(ifn)) / (v(tp) - v(tn))
alter vtp acmag = 0
alter vtn acmag = 0
alter iinp acmag = 0.5
alter iinn acmag = -0.5
ac dec 20 1meg 20g
let gain = ac1.forward
let impedance = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata model_if.dat gain impedance
echo "pad_f = 150e-15" >> model_if.par
echo "couple_f = 10e-9" >> model_if.par
echo "rload_ohm = 50" >> model_if.par
echo "reference_hz = 500e6" >> model_if.par
.endc
.end
