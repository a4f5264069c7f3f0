gosmix ssb noise figure estimate, .noise at frozen lo phases
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4
.param lo_cos=1

vdd vdd 0 {vdd}
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* copy with the lo frozen on the drains, 0.15 v peak a side
iref_frozen 0 iref_frozen 50u
vrf_frozen rff_src 0 dc 0 ac 1
xrf_frozen rff_src rff port_50
xrfin rff vgf rfpf rfnf 0 gosmix_rfin
vlop lopf vcmf dc {0.15*lo_cos}
vlon lonf vcmf dc {-0.15*lo_cos}
xqt lopf lonf rfpf rfnf spf snf tpf tnf tpf tnf tcmf tcmf vcmf ib_tiaf vdd_tiaf 0 gosmix_quadtia
xif tpf tnf fcmf fcmf iref_frozen bias_en buf_en clamp_en cm_okf porf ifpf ifnf vgf vcmf vcmf gmf gmf ib_tiaf vdd_tiaf vdd 0 gosmix_ifchain
xloadp_frozen ifpf lpf if_load
xloadn_frozen ifnf lnf if_load

.control
* four phases over half an lo period, the other half mirrors them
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
setplot noise4
let onoise_1 = noise1.onoise_spectrum
let onoise_2 = noise2.onoise_spectrum
let onoise_3 = noise3.onoise_spectrum
let onoise_4 = noise4.onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_1 onoise_2 onoise_3 onoise_4
echo "if_hz = 500e6" > noise.par
echo "rload_ohm = 50" >> noise.par
echo "temp_c = 27" >> noise.par
echo "phases = 4" >> noise.par
.endc
.end
