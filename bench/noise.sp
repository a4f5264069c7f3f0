gosmix ssb noise figure estimate, .noise at frozen lo phases
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4
.param lo_cos=1

vdd vdd 0 {vdd}
xbias_on bias_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* conversion gain run, as in the conversion bench
iref 0 iref 50u
vrf rf_src 0 dc 0 sin(0 20m 28.5g)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50
x1 rf lo iref bias_en clamp_en cm_ok por ifp ifn vdd 0 gosmix_core
xloadp ifp lp if_load
xloadn ifn ln if_load

* copy with the lo frozen on the drains, 0.15 v peak a side
iref_frozen 0 iref_frozen 50u
vrf_frozen rff_src 0 dc 0 ac 1
xrf_frozen rff_src rff port_50
xrfin rff vgf rfpf rfnf 0 gosmix_rfin
vlop lopf vcmf dc {0.15*lo_cos}
vlon lonf vcmf dc {-0.15*lo_cos}
xqt lopf lonf rfpf rfnf spf snf tpf tnf tpf tnf tcmf tcmf vcmf ib_tiaf vdd_tiaf 0 gosmix_quadtia
xif tpf tnf fcmf fcmf iref_frozen bias_en clamp_en cm_okf porf ifpf ifnf vgf vcmf ib_tiaf vdd_tiaf vdd 0 gosmix_ifchain
xloadp_frozen ifpf lpf if_load
xloadn_frozen ifnf lnf if_load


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

* four phases over half an lo period, the other half mirrors them
delete all
alterparam lo_cos=1
reset
noise v(lpf, lnf) vrf_frozen lin 1 500meg 500meg
alterparam lo_cos=0.7071
reset
noise v(lpf, lnf) vrf_frozen lin 1 500meg 500meg
alterparam lo_cos=0
reset
noise v(lpf, lnf) vrf_frozen lin 1 500meg 500meg
alterparam lo_cos=-0.7071
reset
noise v(lpf, lnf) vrf_frozen lin 1 500meg 500meg
setplot noise7
let onoise_1 = noise1.onoise_spectrum
let onoise_2 = noise3.onoise_spectrum
let onoise_3 = noise5.onoise_spectrum
let onoise_4 = noise7.onoise_spectrum
wrdata noise.dat onoise_1 onoise_2 onoise_3 onoise_4
echo "if_hz = 500e6" > noise.par
echo "rload_ohm = 50" >> noise.par
echo "temp_c = 27" >> noise.par
echo "phases = 4" >> noise.par
.endc
.end
