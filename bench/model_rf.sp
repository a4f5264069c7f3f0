gosmix model fit, rf input into the quad's gates, ac from a 1 v source behind the port
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref 0 iref 50u
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

vrf rf_src 0 dc 0 ac 1
xrf rf_src rf port_50
xlo 0 lo port_50

x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

.control
set num_threads=1
ac lin 101 24g 34g
let gate = v(x1.rfp) - v(x1.rfn)
let pin = v(rf)
set wr_singlescale
set wr_vecnames
wrdata model_rf.dat gate pin
echo "source_ohm = 50" > model_rf.par
echo "pad_f = 150e-15" >> model_rf.par
echo "centre_hz = 28.5e9" >> model_rf.par
echo "band_low_hz = 27e9" >> model_rf.par
echo "band_high_hz = 32e9" >> model_rf.par
.endc
.end
