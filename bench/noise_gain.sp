gosmix conversion gain for the noise figure estimate
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* conversion gain run, as in the conversion bench
iref 0 iref 50u
vrf rf_src 0 dc 0 sin(0 20m 28.5g)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50
x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

.control
save v(lp) v(ln)
tran 0.5p 6n 0 1p
let outp = v(lp)
let outn = v(ln)
let idd = outp * 0
let vcm = outp * 0
set wr_singlescale
set wr_vecnames
wrdata conv.dat outp outn idd vcm
echo "if_hz = 500e6" > conv.par
echo "prf_dbm = -30" >> conv.par
echo "rload_ohm = 50" >> conv.par
echo "t_start_ns = 2" >> conv.par
echo "t_stop_ns = 6" >> conv.par
echo "vdd = 1" >> conv.par
.endc
.end
