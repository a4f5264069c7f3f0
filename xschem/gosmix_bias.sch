v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=iref}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=bias_en}
C {opin.sym} 40 -100 0 0 {name=p3 lab=vg}
C {opin.sym} 40 -130 0 0 {name=p4 lab=vcm}
C {ipin.sym} 200 -130 0 0 {name=p13 lab=vcmi}
C {opin.sym} 200 -160 0 0 {name=p14 lab=gmo}
C {ipin.sym} 200 -190 0 0 {name=p15 lab=gmi}
C {opin.sym} 40 -160 0 0 {name=p5 lab=vifcm}
C {opin.sym} 40 -190 0 0 {name=p6 lab=ib_tia}
C {opin.sym} 40 -220 0 0 {name=p7 lab=ib_if}
C {opin.sym} 40 -250 0 0 {name=p8 lab=ib_buf}
C {opin.sym} 40 -280 0 0 {name=p9 lab=vdd_tia}
C {opin.sym} 40 -310 0 0 {name=p10 lab=vdd_if}
C {iopin.sym} 40 -340 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -370 0 0 {name=p12 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -170 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 580 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -230 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 840 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=MR1 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, 50 ua} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=bias_en}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MR2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias bus gate} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -170 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 1320 -200 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1360 -230 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1360 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MR3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias bus gate} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -450 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 280 -420 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 320 -390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MR4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias bus off} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l25 lab=ib_tia}
C {lab_pin.sym} 540 -420 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 580 -390 0 1 {name=l27 lab=t1s}
C {lab_pin.sym} 580 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MT1 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tia bias, 100 ua} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l29 lab=t1s}
C {lab_pin.sym} 800 -420 0 0 {name=l30 lab=bias_en}
C {lab_pin.sym} 840 -390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 840 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MT1S w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked off in power-down, the tia mirrors its leakage 30 times} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -450 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1080 -390 0 1 {name=l34 lab=vg}
C {sg13g2_pr/rppd.sym} 1080 -420 0 0 {name=RG1 body=vss w=2u l=11u b=0 m=1 model=rppd spiceprefix=X}
T {60 mv at 45 ua} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l35 lab=vg}
C {lab_pin.sym} 1320 -420 0 0 {name=l36 lab=vg}
C {lab_pin.sym} 1360 -390 0 1 {name=l37 lab=vcmr}
C {lab_pin.sym} 1360 -420 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=MQ1 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quad replica, vov 0.25 v, narrowed for linear margin until the quad idle current nears its bound} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -670 0 1 {name=l39 lab=vcmr}
C {lab_pin.sym} 280 -640 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 320 -610 0 1 {name=l41 lab=qx}
C {lab_pin.sym} 320 -640 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -640 0 0 {name=MQ2 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica current 45 ua at low vcm} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l43 lab=qx}
C {lab_pin.sym} 540 -640 0 0 {name=l44 lab=bias_en}
C {lab_pin.sym} 580 -610 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 580 -640 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=MQ3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts leakage in power-down} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -670 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 820 -610 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 -640 0 0 {name=CG1 w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
T {vg decoupling} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -670 0 1 {name=l49 lab=vcmr}
C {lab_pin.sym} 1080 -610 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -640 0 0 {name=CQ1 w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
T {replica filter} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -610 0 1 {name=l51 lab=pbv}
C {lab_pin.sym} 1320 -640 0 0 {name=l52 lab=pbv}
C {lab_pin.sym} 1360 -670 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1360 -640 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -640 0 0 {name=MVB1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vcm buffer bias, 10 ua} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l55 lab=pbv}
C {lab_pin.sym} 280 -860 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 320 -830 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=MVB2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vcm buffer bias, 10 ua} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -830 0 1 {name=l59 lab=pbv}
C {lab_pin.sym} 540 -860 0 0 {name=l60 lab=bias_en}
C {lab_pin.sym} 580 -890 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -860 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -860 0 0 {name=MVB3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -830 0 1 {name=l63 lab=vt}
C {lab_pin.sym} 800 -860 0 0 {name=l64 lab=pbv}
C {lab_pin.sym} 840 -890 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 840 -860 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -860 0 0 {name=MVT1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 10 ua} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -830 0 1 {name=l67 lab=ve}
C {lab_pin.sym} 1060 -860 0 0 {name=l68 lab=vcmr}
C {lab_pin.sym} 1100 -890 0 1 {name=l69 lab=vt}
C {lab_pin.sym} 1100 -860 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -860 0 0 {name=MV1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -830 0 1 {name=l71 lab=vm}
C {lab_pin.sym} 1320 -860 0 0 {name=l72 lab=vcmi}
C {lab_pin.sym} 1360 -890 0 1 {name=l73 lab=vt}
C {lab_pin.sym} 1360 -860 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=MV2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1110 0 1 {name=l75 lab=vm}
C {lab_pin.sym} 280 -1080 0 0 {name=l76 lab=vm}
C {lab_pin.sym} 320 -1050 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 320 -1080 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1080 0 0 {name=MV3 w=2.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, density of xmvx} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l79 lab=ve}
C {lab_pin.sym} 540 -1080 0 0 {name=l80 lab=vm}
C {lab_pin.sym} 580 -1050 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 580 -1080 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1080 0 0 {name=MV4 w=2.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, density of xmvx} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1110 0 1 {name=l83 lab=vf}
C {lab_pin.sym} 800 -1080 0 0 {name=l84 lab=ve}
C {lab_pin.sym} 840 -1050 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 840 -1080 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1080 0 0 {name=MVX w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets sink idle current} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1050 0 1 {name=l87 lab=vf}
C {lab_pin.sym} 1060 -1080 0 0 {name=l88 lab=pbv}
C {lab_pin.sym} 1100 -1110 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1100 -1080 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1080 0 0 {name=MVL w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter load 10 ua} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1110 0 1 {name=l91 lab=vfx}
C {lab_pin.sym} 1320 -1080 0 0 {name=l92 lab=vf}
C {lab_pin.sym} 1360 -1050 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 1360 -1080 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1080 0 0 {name=MVF w=60u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sources 1 ma at slow cold} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1270 0 1 {name=l95 lab=vfx}
C {lab_pin.sym} 280 -1300 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 320 -1330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 320 -1300 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=MVH w=30u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, cuts leakage in power-down} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1330 0 1 {name=l99 lab=vcm}
C {lab_pin.sym} 540 -1300 0 0 {name=l100 lab=ve}
C {lab_pin.sym} 580 -1270 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 580 -1300 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1300 0 0 {name=MVS w=100u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks 1 ma, idle 30 ua} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1330 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 820 -1270 0 1 {name=l104 lab=ve}
C {sg13g2_pr/cap_cmim.sym} 820 -1300 0 0 {name=CVC w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
T {miller compensation} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1330 0 1 {name=l105 lab=ve}
C {lab_pin.sym} 1060 -1300 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 1100 -1270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1100 -1300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1300 0 0 {name=MVP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1330 0 1 {name=l109 lab=vf}
C {lab_pin.sym} 1320 -1300 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 1360 -1270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1360 -1300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1300 0 0 {name=MVP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1550 0 1 {name=l113 lab=vcm}
C {lab_pin.sym} 300 -1490 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -1520 0 0 {name=CV1 w=60u l=60u m=1 model=cap_cmim spiceprefix=X}
T {vcm decoupling} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1550 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 560 -1490 0 1 {name=l116 lab=vifcm}
C {sg13g2_pr/rhigh.sym} 560 -1520 0 0 {name=RV1 body=vss w=0.5u l=952u b=0 m=1 model=rhigh spiceprefix=X}
T {divider top, 4 mohm total, 0.3 ua at fast and hot} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1550 0 1 {name=l117 lab=vifcm}
C {lab_pin.sym} 820 -1490 0 1 {name=l118 lab=vss}
C {sg13g2_pr/rhigh.sym} 820 -1520 0 0 {name=RV2 body=vss w=0.5u l=408u b=0 m=1 model=rhigh spiceprefix=X}
T {divider bottom, 0.3 vdd} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1550 0 1 {name=l119 lab=vifcm}
C {lab_pin.sym} 1080 -1490 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -1520 0 0 {name=CV2 w=32u l=32u m=1 model=cap_cmim spiceprefix=X}
T {vifcm decoupling} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1550 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1340 -1490 0 1 {name=l122 lab=vifcm}
C {sg13g2_pr/cap_cmim.sym} 1340 -1520 0 0 {name=CV3 w=21u l=21u m=1 model=cap_cmim spiceprefix=X}
T {ratio of the divider, so vifcm follows a supply step at once} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1770 0 1 {name=l123 lab=gmo}
C {lab_pin.sym} 280 -1740 0 0 {name=l124 lab=gmo}
C {lab_pin.sym} 320 -1710 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 320 -1740 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1740 0 0 {name=MG1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {constant-gm unit} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1770 0 1 {name=l127 lab=gx}
C {lab_pin.sym} 540 -1740 0 0 {name=l128 lab=gmi}
C {lab_pin.sym} 580 -1710 0 1 {name=l129 lab=gs}
C {lab_pin.sym} 580 -1740 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1740 0 0 {name=MG2 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1770 0 1 {name=l131 lab=gp}
C {lab_pin.sym} 800 -1740 0 0 {name=l132 lab=bias_en}
C {lab_pin.sym} 840 -1710 0 1 {name=l133 lab=gx}
C {lab_pin.sym} 840 -1740 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1740 0 0 {name=MG9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts leakage in power-down} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1770 0 1 {name=l135 lab=gs}
C {lab_pin.sym} 1080 -1710 0 1 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 -1740 0 0 {name=RS1 body=vss w=1u l=22.6u b=0 m=1 model=rppd spiceprefix=X}
T {sets gm, 25 ua loop} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1710 0 1 {name=l137 lab=gmo}
C {lab_pin.sym} 1320 -1740 0 0 {name=l138 lab=gp}
C {lab_pin.sym} 1360 -1770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1360 -1740 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1740 0 0 {name=MG3 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1930 0 1 {name=l141 lab=gp}
C {lab_pin.sym} 280 -1960 0 0 {name=l142 lab=gp}
C {lab_pin.sym} 320 -1990 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 320 -1960 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1960 0 0 {name=MG4 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1930 0 1 {name=l145 lab=ib_if}
C {lab_pin.sym} 540 -1960 0 0 {name=l146 lab=gp}
C {lab_pin.sym} 580 -1990 0 1 {name=l147 lab=g5s}
C {lab_pin.sym} 580 -1960 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1960 0 0 {name=MG5 w=32u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {if bias, 100 ua} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1930 0 1 {name=l149 lab=g5s}
C {lab_pin.sym} 800 -1960 0 0 {name=l150 lab=enb}
C {lab_pin.sym} 840 -1990 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 840 -1960 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1960 0 0 {name=MG5S w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked off in power-down} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1930 0 1 {name=l153 lab=ib_buf}
C {lab_pin.sym} 1060 -1960 0 0 {name=l154 lab=gp}
C {lab_pin.sym} 1100 -1990 0 1 {name=l155 lab=g6s}
C {lab_pin.sym} 1100 -1960 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1960 0 0 {name=MG6 w=32u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer bias, 100 ua} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1930 0 1 {name=l157 lab=g6s}
C {lab_pin.sym} 1320 -1960 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 1360 -1990 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1360 -1960 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1960 0 0 {name=MG6S w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked off in power-down} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2150 0 1 {name=l161 lab=gp}
C {lab_pin.sym} 280 -2180 0 0 {name=l162 lab=bias_en}
C {lab_pin.sym} 320 -2210 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 320 -2180 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2180 0 0 {name=MG7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2210 0 1 {name=l165 lab=gmo}
C {lab_pin.sym} 540 -2180 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 580 -2150 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 580 -2180 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2180 0 0 {name=MG8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2210 0 1 {name=l169 lab=gp}
C {lab_pin.sym} 800 -2180 0 0 {name=l170 lab=su}
C {lab_pin.sym} 840 -2150 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 840 -2180 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2180 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2150 0 1 {name=l173 lab=su}
C {lab_pin.sym} 1060 -2180 0 0 {name=l174 lab=enb}
C {lab_pin.sym} 1100 -2210 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1100 -2180 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2180 0 0 {name=MS2 w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, below 1 ua} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2210 0 1 {name=l177 lab=su}
C {lab_pin.sym} 1320 -2180 0 0 {name=l178 lab=gmo}
C {lab_pin.sym} 1360 -2150 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1360 -2180 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2180 0 0 {name=MS3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases once running} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2430 0 1 {name=l181 lab=su}
C {lab_pin.sym} 280 -2400 0 0 {name=l182 lab=enb}
C {lab_pin.sym} 320 -2370 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 320 -2400 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2400 0 0 {name=MS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2430 0 1 {name=l185 lab=hdrb}
C {lab_pin.sym} 540 -2400 0 0 {name=l186 lab=bias_en}
C {lab_pin.sym} 580 -2370 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 580 -2400 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2400 0 0 {name=MHN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {header driver} 590 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2370 0 1 {name=l189 lab=hdrb}
C {lab_pin.sym} 800 -2400 0 0 {name=l190 lab=bias_en}
C {lab_pin.sym} 840 -2430 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 840 -2400 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2400 0 0 {name=MHP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header driver} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2370 0 1 {name=l193 lab=vdd_tia}
C {lab_pin.sym} 1060 -2400 0 0 {name=l194 lab=hdrb}
C {lab_pin.sym} 1100 -2430 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1100 -2400 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2400 0 0 {name=MHT w=300u l=0.2u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tia supply header, 30 mv at 6 ma, long and narrow so the off stack with the tia cuts its leakage} 1110 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2370 0 1 {name=l197 lab=vdd_if}
C {lab_pin.sym} 1320 -2400 0 0 {name=l198 lab=hdrb}
C {lab_pin.sym} 1360 -2430 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1360 -2400 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2400 0 0 {name=MHI w=225u l=0.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
T {if amplifier supply header, 30 mv at 4 ma} 1370 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -2650 0 1 {name=l201 lab=iref}
C {lab_pin.sym} 300 -2590 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -2620 0 0 {name=CR1 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {reference decoupling, 1 pf} 330 -2580 0 0 0.15 0.15 {}
