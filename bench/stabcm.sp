gosmix if common-mode loop stability in power-down and clamped, tian probes at the pin sense
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

.param drive_pd=0 drive_clamp=0 inject=0

vdd vdd 0 {vdd}

* the if common-mode loop held in power-down and clamped, broken at its pin sense
.subckt cm_chain bias_en buf_en clamp_en scmo scmi ifp ifn vdd vss
iref vss iref 50u
xrf vss rf port_50
xlo vss lo port_50
xrfin rf vg rfp rfn vss gosmix_rfin
xloin lo vcm lop lon vss gosmix_loin
xqt lop lon rfp rfn sp sn tp tn tp tn tcm tcm vcm ib_tia vdd_tia vss gosmix_quadtia
xifamp tp tn ap an ib_if vdd_if vss gosmix_ifamp
xbuf ap an ifp ifn buf_en fcm ib_buf vdd vss gosmix_buf
xifpre bias_en clamp_en ppd bias_b pw pwb pwd cs pwb2 clamp_on vdd vss gosmix_ifpre
xifcm ifp ifn vifcm iref ib_buf bias_en clamp_en fcm scmo scmi vclamp vsw bias_b pw pwb pwd cs pwb2 ppd vdd vss gosmix_ifcm
xcmdet vsw vclamp iref clamp_on cm_ok vdd vss gosmix_cmdet
xbias iref bias_en vg vcm vcm gm gm vifcm ib_tia ib_if ib_buf vdd_tia vdd_if vdd vss gosmix_bias
xwirecm fcm vss cparasitic c=30f
.ends cm_chain

xpd_bias pd_bias_en vdd 0 sg13g2_tielo
xpd_clamp pd_clamp_en vdd 0 sg13g2_tiehi
xpd_buf pd_buf_en vdd 0 sg13g2_tielo
xpd pd_bias_en pd_buf_en pd_clamp_en pd_scmo pd_scmi pd_ifp pd_ifn vdd 0 cm_chain
xpd_loadp pd_ifp pd_lp if_load
xpd_loadn pd_ifn pd_ln if_load
xcl_bias cl_bias_en vdd 0 sg13g2_tiehi
xcl_clamp cl_clamp_en vdd 0 sg13g2_tiehi
xcl_buf cl_buf_en vdd 0 sg13g2_tielo
xcl cl_bias_en cl_buf_en cl_clamp_en cl_scmo cl_scmi cl_ifp cl_ifn vdd 0 cm_chain
xcl_loadp cl_ifp cl_lp if_load
xcl_loadn cl_ifn cl_ln if_load

* probes, plus terminal toward the sense input
vcm_pd pd_scmi pd_scmo dc 0 ac {drive_pd*(1-inject)}
icm_pd 0 pd_scmi dc 0 ac {drive_pd*inject}
vcm_cl cl_scmi cl_scmo dc 0 ac {drive_clamp*(1-inject)}
icm_cl 0 cl_scmi dc 0 ac {drive_clamp*inject}

* the hold loop crosses near 1 khz at fast and hot, so the sweeps start at 1 hz
.control
set wr_singlescale
set wr_vecnames

alterparam drive_pd=1
alterparam inject=0
reset
ac dec 20 1 100g
let ifcm_pd_v1 = v(pd_scmi)
let ifcm_pd_i1 = i(vcm_pd)
alterparam inject=1
reset
ac dec 20 1 100g
let ifcm_pd_v2 = v(pd_scmi)
let ifcm_pd_i2 = i(vcm_pd)

alterparam drive_pd=0
alterparam drive_clamp=1
alterparam inject=0
reset
ac dec 20 1 100g
let ifcm_clamp_v1 = v(cl_scmi)
let ifcm_clamp_i1 = i(vcm_cl)
alterparam inject=1
reset
ac dec 20 1 100g
let ifcm_clamp_v2 = v(cl_scmi)
let ifcm_clamp_i2 = i(vcm_cl)

let ifcm_pd_v1 = ac1.ifcm_pd_v1
let ifcm_pd_i1 = ac1.ifcm_pd_i1
let ifcm_pd_v2 = ac2.ifcm_pd_v2
let ifcm_pd_i2 = ac2.ifcm_pd_i2
let ifcm_clamp_v1 = ac3.ifcm_clamp_v1
let ifcm_clamp_i1 = ac3.ifcm_clamp_i1
wrdata stabcm.dat ifcm_pd_v1 ifcm_pd_i1 ifcm_pd_v2 ifcm_pd_i2 ifcm_clamp_v1 ifcm_clamp_i1 ifcm_clamp_v2 ifcm_clamp_i2
echo "loops = ifcm_pd,ifcm_clamp" > stabcm.par
.endc
.end
