gosmix power-down current by block, the macro's wiring with a supply for each block
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=trap reltol=1e-3 klu

* the macro held in power-down with the clock running; each block takes its own supply
xrfin rf vg rfp rfn 0 gosmix_rfin
xloin lo vcm lop lon 0 gosmix_loin
xqt lop lon rfp rfn sp sn tp tn tp tn tcm tcm vcm ib_tia tia_in 0 gosmix_quadtia
vtia vdd_tia tia_in 0
xifamp tp tn ap an ib_if if_in 0 gosmix_ifamp
vifamp vdd_if if_in 0
xbuf ap an ifp ifn buf_en fcm ib_buf v_buf 0 gosmix_buf
xifpre bias_en clamp_en ppd bias_b pw pwb pwd cs pwb2 clamp_on v_pre 0 gosmix_ifpre
xifcm ifp ifn vifcm iref ib_buf bias_en clamp_en fcm sns sns vclamp vsw bias_b pw pwb pwd cs pwb2 ppd v_ifcm 0 gosmix_ifcm
xcmdet vsw vclamp iref clamp_on cm_ok v_det 0 gosmix_cmdet
xbias iref bias_en vg vcm vcm gm gm vifcm ib_tia ib_if ib_buf vdd_tia vdd_if v_bias 0 gosmix_bias
xpor por v_por 0 gosmix_por
xseq clk pd por cm_ok bias_en buf_en clamp_en ready v_seq 0 gosmix_seq
xwirecm fcm 0 cparasitic c=30f

vbuf v_buf 0 {vdd}
vpre v_pre 0 {vdd}
vifcm v_ifcm 0 {vdd}
vdet v_det 0 {vdd}
vbias v_bias 0 {vdd}
vpor v_por 0 {vdd}
vseq v_seq 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
cpad_clk clk 0 150f
vpd pd 0 {vdd}
xrf 0 rf port_50
xlo 0 lo port_50
xloadp ifp lp if_load
xloadn ifn ln if_load

.control
tran 1n 200n 0 2n
meas tran tia_ua avg i(vtia) from=100n to=200n
meas tran ifamp_ua avg i(vifamp) from=100n to=200n
meas tran buf_ua avg i(vbuf) from=100n to=200n
meas tran pre_ua avg i(vpre) from=100n to=200n
meas tran ifcm_ua avg i(vifcm) from=100n to=200n
meas tran det_ua avg i(vdet) from=100n to=200n
meas tran bias_ua avg i(vbias) from=100n to=200n
meas tran por_ua avg i(vpor) from=100n to=200n
meas tran seq_ua avg i(vseq) from=100n to=200n
echo "tia_ua = $&tia_ua" > pdblocks.par
echo "ifamp_ua = $&ifamp_ua" >> pdblocks.par
echo "buf_ua = $&buf_ua" >> pdblocks.par
echo "pre_ua = $&pre_ua" >> pdblocks.par
echo "ifcm_ua = $&ifcm_ua" >> pdblocks.par
echo "det_ua = $&det_ua" >> pdblocks.par
echo "bias_ua = $&bias_ua" >> pdblocks.par
echo "por_ua = $&por_ua" >> pdblocks.par
echo "seq_ua = $&seq_ua" >> pdblocks.par
set wr_singlescale
set wr_vecnames
let pd_level = v(pd)
wrdata pdblocks.dat pd_level
.endc
.end
