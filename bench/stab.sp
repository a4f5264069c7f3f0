gosmix loop stability, tian probes at the cell ports of the active loops
.include spice/gosmix_core.spice
.include bench/environment.spice
.option method=gear reltol=1e-4

.param drive_tia=0 drive_tiacm=0 drive_ifcm=0 drive_vcm=0 drive_gm=0 inject=0

vdd vdd 0 {vdd}
iref 0 iref 50u
xbias_on bias_en vdd 0 sg13g2_tiehi
xbuf_on buf_en vdd 0 sg13g2_tiehi
xclamp_off clamp_en vdd 0 sg13g2_tielo

* rf and lo ports quiet, terminated in 50 ohm
xrf 0 rf port_50
xlo 0 lo port_50
xrfin rf vg rfp rfn 0 gosmix_rfin
xloin lo vcm lop lon 0 gosmix_loin
xqt lop lon rfp rfn sp sn fbp fbn tp tn tcmo tcmi vcm ib_tia vdd_tia 0 gosmix_quadtia
*quad-root xqt
xif tp tn fcmo fcmi iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcmi gmo gmi ib_tia vdd_tia vdd 0 gosmix_ifchain
xloadp ifp lp if_load
xloadn ifn ln if_load

* probes, plus terminal toward the input each loop feeds
vtia_p fbp tp dc 0 ac {0.5*drive_tia*(1-inject)}
vtia_n fbn tn dc 0 ac {-0.5*drive_tia*(1-inject)}
itia_p 0 fbp dc 0 ac {drive_tia*inject}
itia_n 0 fbn dc 0 ac {-drive_tia*inject}
vtiacm tcmi tcmo dc 0 ac {drive_tiacm*(1-inject)}
itiacm 0 tcmi dc 0 ac {drive_tiacm*inject}
vifcm fcmi fcmo dc 0 ac {drive_ifcm*(1-inject)}
iifcm 0 fcmi dc 0 ac {drive_ifcm*inject}
vvcm vcmi vcm dc 0 ac {drive_vcm*(1-inject)}
ivcm 0 vcmi dc 0 ac {drive_vcm*inject}
vgm gmi gmo dc 0 ac {drive_gm*(1-inject)}
igm 0 gmi dc 0 ac {drive_gm*inject}

.control
set wr_singlescale
set wr_vecnames

* idle quad current, the tia sinks must take all of the rf dc current
op
*quad let quad_id_{n} = abs({ids})
let quad_idc = quad_id_1
if quad_id_2 > quad_idc
  let quad_idc = quad_id_2
end
if quad_id_3 > quad_idc
  let quad_idc = quad_id_3
end
if quad_id_4 > quad_idc
  let quad_idc = quad_id_4
end
let quad_idc_ua = quad_idc * 1e6
echo "quad_idc_ua = $&quad_idc_ua" > stab.par

alterparam drive_tia=1
alterparam inject=0
reset
ac dec 20 10k 100g
let tia_dm_v1 = v(fbp) - v(fbn)
let tia_dm_i1 = (i(vtia_p) - i(vtia_n)) / 2
alterparam inject=1
reset
ac dec 20 10k 100g
let tia_dm_v2 = v(fbp) - v(fbn)
let tia_dm_i2 = (i(vtia_p) - i(vtia_n)) / 2

alterparam drive_tia=0
alterparam drive_tiacm=1
alterparam inject=0
reset
ac dec 20 10k 100g
let tia_cm_v1 = v(tcmi)
let tia_cm_i1 = i(vtiacm)
alterparam inject=1
reset
ac dec 20 10k 100g
let tia_cm_v2 = v(tcmi)
let tia_cm_i2 = i(vtiacm)

alterparam drive_tiacm=0
alterparam drive_ifcm=1
alterparam inject=0
reset
ac dec 20 10k 100g
let ifcm_v1 = v(fcmi)
let ifcm_i1 = i(vifcm)
alterparam inject=1
reset
ac dec 20 10k 100g
let ifcm_v2 = v(fcmi)
let ifcm_i2 = i(vifcm)

alterparam drive_ifcm=0
alterparam drive_vcm=1
alterparam inject=0
reset
ac dec 20 10k 100g
let vcm_v1 = v(vcmi)
let vcm_i1 = i(vvcm)
alterparam inject=1
reset
ac dec 20 10k 100g
let vcm_v2 = v(vcmi)
let vcm_i2 = i(vvcm)

alterparam drive_vcm=0
alterparam drive_gm=1
alterparam inject=0
reset
ac dec 20 10k 100g
let gm_v1 = v(gmi)
let gm_i1 = i(vgm)
alterparam inject=1
reset
ac dec 20 10k 100g
let gm_v2 = v(gmi)
let gm_i2 = i(vgm)

let tia_dm_v1 = ac1.tia_dm_v1
let tia_dm_i1 = ac1.tia_dm_i1
let tia_dm_v2 = ac2.tia_dm_v2
let tia_dm_i2 = ac2.tia_dm_i2
let tia_cm_v1 = ac3.tia_cm_v1
let tia_cm_i1 = ac3.tia_cm_i1
let tia_cm_v2 = ac4.tia_cm_v2
let tia_cm_i2 = ac4.tia_cm_i2
let ifcm_v1 = ac5.ifcm_v1
let ifcm_i1 = ac5.ifcm_i1
let ifcm_v2 = ac6.ifcm_v2
let ifcm_i2 = ac6.ifcm_i2
let vcm_v1 = ac7.vcm_v1
let vcm_i1 = ac7.vcm_i1
let vcm_v2 = ac8.vcm_v2
let vcm_i2 = ac8.vcm_i2
let gm_v1 = ac9.gm_v1
let gm_i1 = ac9.gm_i1
let gm_v2 = ac10.gm_v2
let gm_i2 = ac10.gm_i2
wrdata stab.dat tia_dm_v1 tia_dm_i1 tia_dm_v2 tia_dm_i2 tia_cm_v1 tia_cm_i1 tia_cm_v2 tia_cm_i2 ifcm_v1 ifcm_i1 ifcm_v2 ifcm_i2 vcm_v1 vcm_i1 vcm_v2 vcm_i2 gm_v1 gm_i1 gm_v2 gm_i2
echo "loops = tia_dm,tia_cm,ifcm,vcm" >> stab.par
echo "gain_loops = gm" >> stab.par
.endc
.end
