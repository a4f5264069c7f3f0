gosmix if bandwidth, 30 rf tones at lo + 0.1 to 3 ghz
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref 0 iref 50u

xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* tones of -45 dbm each, schroeder phases keep the crest factor low
vrf1 rf_t1 0 dc 0 sin(0 3.557m 28.1g 0 0 0)
vrf2 rf_t2 rf_t1 dc 0 sin(0 3.557m 28.2g 0 0 348)
vrf3 rf_t3 rf_t2 dc 0 sin(0 3.557m 28.3g 0 0 324)
vrf4 rf_t4 rf_t3 dc 0 sin(0 3.557m 28.4g 0 0 288)
vrf5 rf_t5 rf_t4 dc 0 sin(0 3.557m 28.5g 0 0 240)
vrf6 rf_t6 rf_t5 dc 0 sin(0 3.557m 28.6g 0 0 180)
vrf7 rf_t7 rf_t6 dc 0 sin(0 3.557m 28.7g 0 0 108)
vrf8 rf_t8 rf_t7 dc 0 sin(0 3.557m 28.8g 0 0 24)
vrf9 rf_t9 rf_t8 dc 0 sin(0 3.557m 28.9g 0 0 288)
vrf10 rf_t10 rf_t9 dc 0 sin(0 3.557m 29.0g 0 0 180)
vrf11 rf_t11 rf_t10 dc 0 sin(0 3.557m 29.1g 0 0 60)
vrf12 rf_t12 rf_t11 dc 0 sin(0 3.557m 29.2g 0 0 288)
vrf13 rf_t13 rf_t12 dc 0 sin(0 3.557m 29.3g 0 0 144)
vrf14 rf_t14 rf_t13 dc 0 sin(0 3.557m 29.4g 0 0 348)
vrf15 rf_t15 rf_t14 dc 0 sin(0 3.557m 29.5g 0 0 180)
vrf16 rf_t16 rf_t15 dc 0 sin(0 3.557m 29.6g 0 0 0)
vrf17 rf_t17 rf_t16 dc 0 sin(0 3.557m 29.7g 0 0 168)
vrf18 rf_t18 rf_t17 dc 0 sin(0 3.557m 29.8g 0 0 324)
vrf19 rf_t19 rf_t18 dc 0 sin(0 3.557m 29.9g 0 0 108)
vrf20 rf_t20 rf_t19 dc 0 sin(0 3.557m 30.0g 0 0 240)
vrf21 rf_t21 rf_t20 dc 0 sin(0 3.557m 30.1g 0 0 0)
vrf22 rf_t22 rf_t21 dc 0 sin(0 3.557m 30.2g 0 0 108)
vrf23 rf_t23 rf_t22 dc 0 sin(0 3.557m 30.3g 0 0 204)
vrf24 rf_t24 rf_t23 dc 0 sin(0 3.557m 30.4g 0 0 288)
vrf25 rf_t25 rf_t24 dc 0 sin(0 3.557m 30.5g 0 0 0)
vrf26 rf_t26 rf_t25 dc 0 sin(0 3.557m 30.6g 0 0 60)
vrf27 rf_t27 rf_t26 dc 0 sin(0 3.557m 30.7g 0 0 108)
vrf28 rf_t28 rf_t27 dc 0 sin(0 3.557m 30.8g 0 0 144)
vrf29 rf_t29 rf_t28 dc 0 sin(0 3.557m 30.9g 0 0 168)
vrf30 rf_src rf_t29 dc 0 sin(0 3.557m 31.0g 0 0 180)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

x1 rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(lp) v(ln)

.control
tran 0.5p 13n 0 0.5p
* differential part only, because the tones' second-order beats land on the grid as common mode
let outp = (v(lp) - v(ln)) / 2
let outn = -outp
set wr_singlescale
set wr_vecnames
wrdata ifbw.dat outp outn
echo "f_start_hz = 100e6" > ifbw.par
echo "f_step_hz = 100e6" >> ifbw.par
echo "f_count = 30" >> ifbw.par
echo "rload_ohm = 50" >> ifbw.par
echo "t_start_ns = 3" >> ifbw.par
echo "t_stop_ns = 13" >> ifbw.par
.endc
.end
