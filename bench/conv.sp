gosmix conversion gain, rf -30 dbm at 28.5 ghz, lo 0 dbm at 28 ghz
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref 0 iref 50u

* enables as the sequencer leaves them once ready
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* rf -30 dbm and lo 0 dbm available from 50 ohm
vrf rf_src 0 dc 0 sin(0 20m 28.5g)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(lp) v(ln) v(vdd) i(vdd) v(x1.vcm) v(x1.lop) v(x1.lon) v(x1.sp) v(x1.sn)
* quad devices by search, numbered in a layout
*quad-root x1
*quad .save {vdss}

* a 1 ps step moved the rf tank and the gain by up to 0.5 db, and the tia common mode
* settles for about 8 ns after the lo starts at slow_cold
.control
tran 0.5p 12n 0 0.5p

* window of two whole if periods after settling
let outp = v(lp)
let outn = v(ln)
let idd = -i(vdd)
let vcm = v(x1.vcm)
*quad let margin_{n} = {vdss} - abs(v({drain}) - v({source}))
set wr_singlescale
set wr_vecnames
wrdata conv.dat outp outn idd vcm margin_1 margin_2 margin_3 margin_4
echo "if_hz = 500e6" > conv.par
echo "prf_dbm = -30" >> conv.par
echo "rload_ohm = 50" >> conv.par
echo "t_start_ns = 8" >> conv.par
echo "t_stop_ns = 12" >> conv.par
let vsupply = mean(v(vdd))
echo "vdd = $&vsupply" >> conv.par
.endc
.end
