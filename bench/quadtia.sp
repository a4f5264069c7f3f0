gosmix_quadtia tia transimpedance at 500 mhz with the quad idle
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* set for vg, vcm and the two bias currents of the whole core at typical
.param lvg=10u lvcm=40u lib=22u libif=28u

* gate bias and common mode from a replica of a quad device, as the bias cell makes them
xrvg vdd vg 0 rppd w=2u l={lvg} b=0 m=1
xmrep vg vg vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xrvcm vcm 0 0 rppd w=1u l={lvcm} b=0 m=1
xcvg vg 0 cap_cmim w=20u l=20u m=1
xcvcm vcm 0 cap_cmim w=20u l=20u m=1

* tia and if stage bias currents through resistors
xrib ib 0 0 rppd w=1u l={lib} b=0 m=1
xribif vdd ibif 0 rppd w=1u l={libif} b=0 m=1

* quad idle, loops joined as in gosmix_core, if stage as the load
xdut vcm vcm vg vg sp sn tp tn tp tn cm cm vcm ib vdd 0 gosmix_quadtia
xif tp tn ap an ibif vdd 0 gosmix_ifamp

* differential test current into the tia inputs
itest_p 0 sp dc 0 ac 0.5
itest_n 0 sn dc 0 ac -0.5

.control
ac lin 1 500meg 500meg
let zt = mag(v(tp) - v(tn))
echo "zt_ohm = $&zt"
.endc
.end
