* gosmix_core: baluns, drawn quad and tia, if amplifier, buffers, if common-mode loop and bias

* rf input: balun tap for the voltage step-up, tuned at the gates
* the mim is sized so that either capacitor corner loses about the same gain at 28.5 ghz,
* with the gate capacitance of the extracted core (about 10 ff a side over the schematic's)
.subckt gosmix_rfin rf vg rfp rfn vss
xbalun rf_nc rf vg rfp rfn vss gosmix_balun
xtune rfp rfn cap_cmim w=7.8u l=7.8u m=1
xwirep rfp vss cparasitic c=10f
xwiren rfn vss cparasitic c=10f
.ends gosmix_rfin

* lo input: full primary, the shunt sets the port near 50 ohm
.subckt gosmix_loin lo vcm lop lon vss
xbalun lo lo_nc vcm lop lon vss gosmix_balun
xshunt lop lon vss rppd w=4u l=1u b=0 m=1
xwirep lop vss cparasitic c=10f
xwiren lon vss cparasitic c=10f
.ends gosmix_loin

* if chain after the tia, with the if common-mode loop and the bias loops open at cell ports
.subckt gosmix_ifchain tp tn fcmo fcmi iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcmi gmo gmi ib_tia vdd_tia vdd vss
xifamp tp tn ap an ib_if vdd_if vss gosmix_ifamp
xbuf ap an ifp ifn buf_en fcmi ib_buf vdd vss gosmix_buf
xifpre bias_en clamp_en ppd bias_b pw pwb pwd cs pwb2 clamp_on vdd vss gosmix_ifpre
xifcm ifp ifn vifcm iref ib_buf bias_en clamp_en fcmo sns sns vclamp vsw bias_b pw pwb pwd cs pwb2 ppd vdd vss gosmix_ifcm
xcmdet vsw vclamp iref clamp_on cm_ok vdd vss gosmix_cmdet
xbias iref bias_en vg vcm vcmi gmo gmi vifcm ib_tia ib_if ib_buf vdd_tia vdd_if vdd vss gosmix_bias
xpor por vdd vss gosmix_por
xwiretp tp vss cparasitic c=10f
xwiretn tn vss cparasitic c=10f
xwirevcm vcm vss cparasitic c=40f
xwirevg vg vss cparasitic c=40f
xwireib1 ib_tia vss cparasitic c=30f
xwireib2 ib_if vss cparasitic c=30f
xwireib3 ib_buf vss cparasitic c=30f
xwirecm fcmo vss cparasitic c=30f
xwirevifcm vifcm vss cparasitic c=20f
xwirevsw vsw vss cparasitic c=10f
.ends gosmix_ifchain

.subckt gosmix_core rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd vss
xrfin rf vg rfp rfn vss gosmix_rfin
xloin lo vcm lop lon vss gosmix_loin

* tia feedback, tia cmfb, if common-mode loop, vcm buffer and constant-gm loop joined here; the core's wire loads come from its extraction
xqt lop lon rfp rfn sp sn tp tn tp tn tcm tcm vcm ib_tia vdd_tia vss gosmix_quadtia
xifchain tp tn fcm fcm iref bias_en buf_en clamp_en cm_ok por ifp ifn vg vcm vcm gm gm ib_tia vdd_tia vdd vss gosmix_ifchain
.ends gosmix_core
