gosmix_quadtia tia transimpedance at 500 mhz with the quad idle
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* set for vg, vcm and the tia bias current of the whole core at typical
.param lvg=10u lvcm=40u lib=22u

* gate bias and common mode from a replica of a quad device, as the bias cell makes them
xrvg vdd vg 0 rppd w=2u l={lvg} b=0 m=1
xmrep vg vg vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrvcm vcm 0 0 rppd w=1u l={lvcm} b=0 m=1
xcvg vg 0 cap_cmim w=20u l=20u m=1
xcvcm vcm 0 cap_cmim w=20u l=20u m=1

* tia bias current through a resistor
xrib ib 0 0 rppd w=1u l={lib} b=0 m=1

* quad idle, loops joined as in gosmix_core
xdut vcm vcm vg vg sp sn tp tn tp tn cm cm vcm ib vdd 0 gosmix_quadtia

* if stage input as the load: coupling mim, rhigh bias and the first pair's gate
xrb1 vdd vb 0 rppd w=1u l=20u b=0 m=1
xrb2 vb 0 0 rppd w=1u l=20u b=0 m=1
xcap tp gap cap_cmim w=26u l=26u m=1
xcan tn gan cap_cmim w=26u l=26u m=1
xrap gap vb 0 rhigh w=0.5u l=20u b=0 m=1
xran gan vb 0 rhigh w=0.5u l=20u b=0 m=1
xmap vdd gap sap 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xman vdd gan san 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrsp sap 0 0 rppd w=2u l=10u b=0 m=1
xrsn san 0 0 rppd w=2u l=10u b=0 m=1

* differential test current into the tia inputs
itest_p 0 sp dc 0 ac 0.5
itest_n 0 sn dc 0 ac -0.5

.control
ac lin 1 500meg 500meg
let zt = mag(v(tp) - v(tn))
echo "zt_ohm = $&zt"
.endc
.end
