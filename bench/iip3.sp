gosmix iip3, two rf tones of -25 dbm at 28.5 and 28.6 ghz
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref 0 iref 50u

* enables as the sequencer leaves them once ready
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* two rf tones of -25 dbm and lo 0 dbm available from 50 ohm
vrf1 rf_mid 0 dc 0 sin(0 35.57m 28.5g)
vrf2 rf_src rf_mid dc 0 sin(0 35.57m 28.6g)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(lp) v(ln) v(x1.lop) v(x1.lon) v(x1.sp) v(x1.sn)
* quad devices by search, numbered in a layout
*quad-root x1
*quad .save {vdss}

.control
tran 0.5p 13n 0 0.5p

* window of one 100 mhz period after settling
let outp = v(lp)
let outn = v(ln)
*quad let margin_{n} = {vdss} - abs(v({drain}) - v({source}))
set wr_singlescale
set wr_vecnames
wrdata iip3.dat outp outn margin_1 margin_2 margin_3 margin_4
echo "f1_hz = 500e6" > iip3.par
echo "f2_hz = 600e6" >> iip3.par
echo "im3_lo_hz = 400e6" >> iip3.par
echo "im3_hi_hz = 700e6" >> iip3.par
echo "prf_dbm = -25" >> iip3.par
echo "rload_ohm = 50" >> iip3.par
echo "t_start_ns = 3" >> iip3.par
echo "t_stop_ns = 13" >> iip3.par
.endc
.end
