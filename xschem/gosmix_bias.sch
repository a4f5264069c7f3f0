v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=iref}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=bias_en}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=clamp_en}
C {iopin.sym} 40 -130 0 0 {name=p4 lab=ifp}
C {iopin.sym} 40 -160 0 0 {name=p5 lab=ifn}
C {opin.sym} 40 -190 0 0 {name=p6 lab=vg}
C {opin.sym} 40 -220 0 0 {name=p7 lab=vcm}
C {opin.sym} 40 -250 0 0 {name=p8 lab=vifcm}
C {opin.sym} 40 -280 0 0 {name=p9 lab=ib_tia}
C {opin.sym} 40 -310 0 0 {name=p10 lab=ib_if}
C {opin.sym} 40 -340 0 0 {name=p11 lab=ib_buf}
C {opin.sym} 40 -370 0 0 {name=p12 lab=cm_ok}
C {opin.sym} 40 -400 0 0 {name=p13 lab=por}
C {iopin.sym} 40 -430 0 0 {name=p14 lab=vdd}
C {iopin.sym} 40 -460 0 0 {name=p15 lab=vss}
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
C {lab_pin.sym} 840 -230 0 1 {name=l9 lab=ceb}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=bias_en}
C {lab_pin.sym} 840 -170 0 1 {name=l11 lab=cex}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=MI3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive nand} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 lab=cex}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=clamp_en}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MI4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive nand} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -170 0 1 {name=l17 lab=ceb}
C {lab_pin.sym} 1320 -200 0 0 {name=l18 lab=bias_en}
C {lab_pin.sym} 1360 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1360 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MI5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive nand} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -390 0 1 {name=l21 lab=ceb}
C {lab_pin.sym} 280 -420 0 0 {name=l22 lab=clamp_en}
C {lab_pin.sym} 320 -450 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -420 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MI6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive nand} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l25 lab=ce}
C {lab_pin.sym} 540 -420 0 0 {name=l26 lab=ceb}
C {lab_pin.sym} 580 -390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MI7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive inverter} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -390 0 1 {name=l29 lab=ce}
C {lab_pin.sym} 800 -420 0 0 {name=l30 lab=ceb}
C {lab_pin.sym} 840 -450 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 840 -420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -420 0 0 {name=MI8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive inverter} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l33 lab=iref}
C {lab_pin.sym} 1060 -420 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 1100 -390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 -420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MR1 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, 50 ua} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l37 lab=iref}
C {lab_pin.sym} 1320 -420 0 0 {name=l38 lab=bias_en}
C {lab_pin.sym} 1360 -390 0 1 {name=l39 lab=nb}
C {lab_pin.sym} 1360 -420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=MR2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias bus gate} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -610 0 1 {name=l41 lab=iref}
C {lab_pin.sym} 280 -640 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 320 -670 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 320 -640 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=MR3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias bus gate} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 540 -640 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 580 -610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 -640 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=MR4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias bus off} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -670 0 1 {name=l49 lab=ib_tia}
C {lab_pin.sym} 800 -640 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 840 -610 0 1 {name=l51 lab=t1s}
C {lab_pin.sym} 840 -640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -640 0 0 {name=MT1 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tia bias, 100 ua} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -670 0 1 {name=l53 lab=t1s}
C {lab_pin.sym} 1060 -640 0 0 {name=l54 lab=bias_en}
C {lab_pin.sym} 1100 -610 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 -640 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -640 0 0 {name=MT1S w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked off in power-down, the tia mirrors its leakage 30 times} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -670 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1340 -610 0 1 {name=l58 lab=vg}
C {sg13g2_pr/rppd.sym} 1340 -640 0 0 {name=RG1 body=vss w=2u l=11u b=0 m=1 model=rppd spiceprefix=X}
T {60 mv at 45 ua} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l59 lab=vg}
C {lab_pin.sym} 280 -860 0 0 {name=l60 lab=vg}
C {lab_pin.sym} 320 -830 0 1 {name=l61 lab=vcmr}
C {lab_pin.sym} 320 -860 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=MQ1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quad replica, vov 0.25 v} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l63 lab=vcmr}
C {lab_pin.sym} 540 -860 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 580 -830 0 1 {name=l65 lab=qx}
C {lab_pin.sym} 580 -860 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -860 0 0 {name=MQ2 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica current 45 ua at low vcm} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l67 lab=qx}
C {lab_pin.sym} 800 -860 0 0 {name=l68 lab=bias_en}
C {lab_pin.sym} 840 -830 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 840 -860 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -860 0 0 {name=MQ3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts leakage in power-down} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -890 0 1 {name=l71 lab=vg}
C {lab_pin.sym} 1080 -830 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -860 0 0 {name=CG1 w=40u l=40u m=1 model=cap_cmim spiceprefix=X}
T {vg decoupling} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -890 0 1 {name=l73 lab=vcmr}
C {lab_pin.sym} 1340 -830 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -860 0 0 {name=CQ1 w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
T {replica filter} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1050 0 1 {name=l75 lab=pbv}
C {lab_pin.sym} 280 -1080 0 0 {name=l76 lab=pbv}
C {lab_pin.sym} 320 -1110 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 -1080 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1080 0 0 {name=MVB1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vcm buffer bias, 10 ua} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l79 lab=pbv}
C {lab_pin.sym} 540 -1080 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 580 -1050 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 580 -1080 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1080 0 0 {name=MVB2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vcm buffer bias, 10 ua} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1050 0 1 {name=l83 lab=pbv}
C {lab_pin.sym} 800 -1080 0 0 {name=l84 lab=bias_en}
C {lab_pin.sym} 840 -1110 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 840 -1080 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1080 0 0 {name=MVB3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1050 0 1 {name=l87 lab=vt}
C {lab_pin.sym} 1060 -1080 0 0 {name=l88 lab=pbv}
C {lab_pin.sym} 1100 -1110 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1100 -1080 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1080 0 0 {name=MVT1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 10 ua} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1050 0 1 {name=l91 lab=ve}
C {lab_pin.sym} 1320 -1080 0 0 {name=l92 lab=vcmr}
C {lab_pin.sym} 1360 -1110 0 1 {name=l93 lab=vt}
C {lab_pin.sym} 1360 -1080 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1080 0 0 {name=MV1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1270 0 1 {name=l95 lab=vm}
C {lab_pin.sym} 280 -1300 0 0 {name=l96 lab=vcm}
C {lab_pin.sym} 320 -1330 0 1 {name=l97 lab=vt}
C {lab_pin.sym} 320 -1300 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=MV2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1330 0 1 {name=l99 lab=vm}
C {lab_pin.sym} 540 -1300 0 0 {name=l100 lab=vm}
C {lab_pin.sym} 580 -1270 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 580 -1300 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1300 0 0 {name=MV3 w=2.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, density of xmvx} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1330 0 1 {name=l103 lab=ve}
C {lab_pin.sym} 800 -1300 0 0 {name=l104 lab=vm}
C {lab_pin.sym} 840 -1270 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 840 -1300 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1300 0 0 {name=MV4 w=2.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, density of xmvx} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1330 0 1 {name=l107 lab=vf}
C {lab_pin.sym} 1060 -1300 0 0 {name=l108 lab=ve}
C {lab_pin.sym} 1100 -1270 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1100 -1300 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1300 0 0 {name=MVX w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets sink idle current} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1270 0 1 {name=l111 lab=vf}
C {lab_pin.sym} 1320 -1300 0 0 {name=l112 lab=pbv}
C {lab_pin.sym} 1360 -1330 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1360 -1300 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1300 0 0 {name=MVL w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter load 10 ua} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1550 0 1 {name=l115 lab=vfx}
C {lab_pin.sym} 280 -1520 0 0 {name=l116 lab=vf}
C {lab_pin.sym} 320 -1490 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 320 -1520 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1520 0 0 {name=MVF w=60u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sources 1 ma at slow cold} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1490 0 1 {name=l119 lab=vfx}
C {lab_pin.sym} 540 -1520 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 580 -1550 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 580 -1520 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1520 0 0 {name=MVH w=30u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, cuts leakage in power-down} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 800 -1520 0 0 {name=l124 lab=ve}
C {lab_pin.sym} 840 -1490 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 840 -1520 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=MVS w=100u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks 1 ma, idle 30 ua} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1550 0 1 {name=l127 lab=vcm}
C {lab_pin.sym} 1080 -1490 0 1 {name=l128 lab=ve}
C {sg13g2_pr/cap_cmim.sym} 1080 -1520 0 0 {name=CVC w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
T {miller compensation} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1550 0 1 {name=l129 lab=ve}
C {lab_pin.sym} 1320 -1520 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1360 -1490 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1360 -1520 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1520 0 0 {name=MVP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1770 0 1 {name=l133 lab=vf}
C {lab_pin.sym} 280 -1740 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 320 -1710 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 -1740 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1740 0 0 {name=MVP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1770 0 1 {name=l137 lab=vcm}
C {lab_pin.sym} 560 -1710 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -1740 0 0 {name=CV1 w=60u l=60u m=1 model=cap_cmim spiceprefix=X}
T {vcm decoupling} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 820 -1710 0 1 {name=l140 lab=vifcm}
C {sg13g2_pr/rhigh.sym} 820 -1740 0 0 {name=RV1 body=vss w=0.5u l=238u b=0 m=1 model=rhigh spiceprefix=X}
T {divider top, 1 mohm total} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1770 0 1 {name=l141 lab=vifcm}
C {lab_pin.sym} 1080 -1710 0 1 {name=l142 lab=vss}
C {sg13g2_pr/rhigh.sym} 1080 -1740 0 0 {name=RV2 body=vss w=0.5u l=102u b=0 m=1 model=rhigh spiceprefix=X}
T {divider bottom, 0.3 vdd} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1770 0 1 {name=l143 lab=vifcm}
C {lab_pin.sym} 1340 -1710 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -1740 0 0 {name=CV2 w=32u l=32u m=1 model=cap_cmim spiceprefix=X}
T {vifcm decoupling} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1990 0 1 {name=l145 lab=gn}
C {lab_pin.sym} 280 -1960 0 0 {name=l146 lab=gn}
C {lab_pin.sym} 320 -1930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 320 -1960 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1960 0 0 {name=MG1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {constant-gm unit} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1990 0 1 {name=l149 lab=gx}
C {lab_pin.sym} 540 -1960 0 0 {name=l150 lab=gn}
C {lab_pin.sym} 580 -1930 0 1 {name=l151 lab=gs}
C {lab_pin.sym} 580 -1960 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1960 0 0 {name=MG2 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1990 0 1 {name=l153 lab=gp}
C {lab_pin.sym} 800 -1960 0 0 {name=l154 lab=bias_en}
C {lab_pin.sym} 840 -1930 0 1 {name=l155 lab=gx}
C {lab_pin.sym} 840 -1960 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1960 0 0 {name=MG9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts leakage in power-down} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1990 0 1 {name=l157 lab=gs}
C {lab_pin.sym} 1080 -1930 0 1 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 -1960 0 0 {name=RS1 body=vss w=1u l=22.6u b=0 m=1 model=rppd spiceprefix=X}
T {sets gm, 25 ua loop} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1930 0 1 {name=l159 lab=gn}
C {lab_pin.sym} 1320 -1960 0 0 {name=l160 lab=gp}
C {lab_pin.sym} 1360 -1990 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1360 -1960 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1960 0 0 {name=MG3 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2150 0 1 {name=l163 lab=gp}
C {lab_pin.sym} 280 -2180 0 0 {name=l164 lab=gp}
C {lab_pin.sym} 320 -2210 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 320 -2180 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2180 0 0 {name=MG4 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2150 0 1 {name=l167 lab=ib_if}
C {lab_pin.sym} 540 -2180 0 0 {name=l168 lab=gp}
C {lab_pin.sym} 580 -2210 0 1 {name=l169 lab=g5s}
C {lab_pin.sym} 580 -2180 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2180 0 0 {name=MG5 w=32u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {if bias, 100 ua} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2150 0 1 {name=l171 lab=g5s}
C {lab_pin.sym} 800 -2180 0 0 {name=l172 lab=enb}
C {lab_pin.sym} 840 -2210 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 840 -2180 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2180 0 0 {name=MG5S w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked off in power-down} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2150 0 1 {name=l175 lab=ib_buf}
C {lab_pin.sym} 1060 -2180 0 0 {name=l176 lab=gp}
C {lab_pin.sym} 1100 -2210 0 1 {name=l177 lab=g6s}
C {lab_pin.sym} 1100 -2180 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2180 0 0 {name=MG6 w=32u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer bias, 100 ua} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2150 0 1 {name=l179 lab=g6s}
C {lab_pin.sym} 1320 -2180 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 1360 -2210 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1360 -2180 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2180 0 0 {name=MG6S w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked off in power-down} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2370 0 1 {name=l183 lab=gp}
C {lab_pin.sym} 280 -2400 0 0 {name=l184 lab=bias_en}
C {lab_pin.sym} 320 -2430 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 320 -2400 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2400 0 0 {name=MG7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2430 0 1 {name=l187 lab=gn}
C {lab_pin.sym} 540 -2400 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 580 -2370 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 580 -2400 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2400 0 0 {name=MG8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 590 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2430 0 1 {name=l191 lab=gp}
C {lab_pin.sym} 800 -2400 0 0 {name=l192 lab=su}
C {lab_pin.sym} 840 -2370 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 840 -2400 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2400 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2370 0 1 {name=l195 lab=su}
C {lab_pin.sym} 1060 -2400 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 1100 -2430 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1100 -2400 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2400 0 0 {name=MS2 w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, below 1 ua} 1110 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2430 0 1 {name=l199 lab=su}
C {lab_pin.sym} 1320 -2400 0 0 {name=l200 lab=gn}
C {lab_pin.sym} 1360 -2370 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1360 -2400 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2400 0 0 {name=MS3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases once running} 1370 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2650 0 1 {name=l203 lab=su}
C {lab_pin.sym} 280 -2620 0 0 {name=l204 lab=enb}
C {lab_pin.sym} 320 -2590 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 320 -2620 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2620 0 0 {name=MS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 330 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2590 0 1 {name=l207 lab=pbl}
C {lab_pin.sym} 540 -2620 0 0 {name=l208 lab=pbl}
C {lab_pin.sym} 580 -2650 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 580 -2620 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2620 0 0 {name=MLB1 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold bias diode} 590 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2650 0 1 {name=l211 lab=pbl}
C {lab_pin.sym} 800 -2620 0 0 {name=l212 lab=iref}
C {lab_pin.sym} 840 -2590 0 1 {name=l213 lab=lx}
C {lab_pin.sym} 840 -2620 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2620 0 0 {name=MLB2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold bias from iref, 1.2 ua} 850 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2650 0 1 {name=l215 lab=lx}
C {lab_pin.sym} 1060 -2620 0 0 {name=l216 lab=clamp_en}
C {lab_pin.sym} 1100 -2590 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1100 -2620 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2620 0 0 {name=MLB3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while clamped} 1110 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2590 0 1 {name=l219 lab=pbl}
C {lab_pin.sym} 1320 -2620 0 0 {name=l220 lab=clamp_en}
C {lab_pin.sym} 1360 -2650 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1360 -2620 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2620 0 0 {name=MLB4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off while released} 1370 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2810 0 1 {name=l223 lab=lt}
C {lab_pin.sym} 280 -2840 0 0 {name=l224 lab=pbl}
C {lab_pin.sym} 320 -2870 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 320 -2840 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2840 0 0 {name=MLT1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold amplifier tail, 2.5 ua covers the follower sinks leakage at fast and hot} 330 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2810 0 1 {name=l227 lab=lm}
C {lab_pin.sym} 540 -2840 0 0 {name=l228 lab=vifcm}
C {lab_pin.sym} 580 -2870 0 1 {name=l229 lab=lt}
C {lab_pin.sym} 580 -2840 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2840 0 0 {name=ML1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold amplifier input} 590 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2810 0 1 {name=l231 lab=vclamp}
C {lab_pin.sym} 800 -2840 0 0 {name=l232 lab=vclamp}
C {lab_pin.sym} 840 -2870 0 1 {name=l233 lab=lt}
C {lab_pin.sym} 840 -2840 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2840 0 0 {name=ML2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold amplifier input} 850 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2870 0 1 {name=l235 lab=lm}
C {lab_pin.sym} 1060 -2840 0 0 {name=l236 lab=lm}
C {lab_pin.sym} 1100 -2810 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1100 -2840 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2840 0 0 {name=ML3 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold amplifier mirror} 1110 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2870 0 1 {name=l239 lab=vclamp}
C {lab_pin.sym} 1320 -2840 0 0 {name=l240 lab=lm}
C {lab_pin.sym} 1360 -2810 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1360 -2840 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2840 0 0 {name=ML4 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold amplifier mirror} 1370 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3030 0 1 {name=l243 lab=pbc}
C {lab_pin.sym} 280 -3060 0 0 {name=l244 lab=pbc}
C {lab_pin.sym} 320 -3090 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 320 -3060 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -3060 0 0 {name=MCB1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp bias, 10 ua} 330 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3090 0 1 {name=l247 lab=pbc}
C {lab_pin.sym} 540 -3060 0 0 {name=l248 lab=nb}
C {lab_pin.sym} 580 -3030 0 1 {name=l249 lab=cbx}
C {lab_pin.sym} 580 -3060 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -3060 0 0 {name=MCB2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp bias, 10 ua} 590 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -3090 0 1 {name=l251 lab=cbx}
C {lab_pin.sym} 800 -3060 0 0 {name=l252 lab=ce}
C {lab_pin.sym} 840 -3030 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 840 -3060 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -3060 0 0 {name=MCB3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on while driving} 850 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -3030 0 1 {name=l255 lab=pbc}
C {lab_pin.sym} 1060 -3060 0 0 {name=l256 lab=ce}
C {lab_pin.sym} 1100 -3090 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1100 -3060 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -3060 0 0 {name=MCB4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off otherwise} 1110 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -3030 0 1 {name=l259 lab=ct}
C {lab_pin.sym} 1320 -3060 0 0 {name=l260 lab=pbc}
C {lab_pin.sym} 1360 -3090 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1360 -3060 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -3060 0 0 {name=MCT1 w=64u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 80 ua} 1370 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3250 0 1 {name=l263 lab=cd1}
C {lab_pin.sym} 280 -3280 0 0 {name=l264 lab=vifcm}
C {lab_pin.sym} 320 -3310 0 1 {name=l265 lab=ct}
C {lab_pin.sym} 320 -3280 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -3280 0 0 {name=MC1 w=24u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 330 -3240 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3250 0 1 {name=l267 lab=cd2}
C {lab_pin.sym} 540 -3280 0 0 {name=l268 lab=vclamp}
C {lab_pin.sym} 580 -3310 0 1 {name=l269 lab=ct}
C {lab_pin.sym} 580 -3280 0 1 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -3280 0 0 {name=MC2 w=24u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 590 -3240 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -3310 0 1 {name=l271 lab=cd1}
C {lab_pin.sym} 800 -3280 0 0 {name=l272 lab=cg}
C {lab_pin.sym} 840 -3250 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 840 -3280 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -3280 0 0 {name=MC3 w=16u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, density of xmcs} 850 -3240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -3310 0 1 {name=l275 lab=cd2}
C {lab_pin.sym} 1060 -3280 0 0 {name=l276 lab=cg}
C {lab_pin.sym} 1100 -3250 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1100 -3280 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -3280 0 0 {name=MC4 w=16u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, density of xmcs} 1110 -3240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -3310 0 1 {name=l279 lab=cd1}
C {lab_pin.sym} 1340 -3250 0 1 {name=l280 lab=cg}
C {sg13g2_pr/rhigh.sym} 1340 -3280 0 0 {name=RC1 body=vss w=0.5u l=136u b=0 m=1 model=rhigh spiceprefix=X}
T {local common-mode feedback} 1370 -3240 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -3530 0 1 {name=l281 lab=cd2}
C {lab_pin.sym} 300 -3470 0 1 {name=l282 lab=cg}
C {sg13g2_pr/rhigh.sym} 300 -3500 0 0 {name=RC2 body=vss w=0.5u l=136u b=0 m=1 model=rhigh spiceprefix=X}
T {local common-mode feedback} 330 -3460 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3530 0 1 {name=l283 lab=vclamp}
C {lab_pin.sym} 540 -3500 0 0 {name=l284 lab=cd1}
C {lab_pin.sym} 580 -3470 0 1 {name=l285 lab=csx}
C {lab_pin.sym} 580 -3500 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -3500 0 0 {name=MCS w=160u l=0.26u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks 2 ma, idle set by loads} 590 -3460 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -3530 0 1 {name=l287 lab=csx}
C {lab_pin.sym} 800 -3500 0 0 {name=l288 lab=ce}
C {lab_pin.sym} 840 -3470 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 840 -3500 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -3500 0 0 {name=MCS2 w=160u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts sink leakage when off} 850 -3460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -3530 0 1 {name=l291 lab=cp1}
C {lab_pin.sym} 1060 -3500 0 0 {name=l292 lab=cd2}
C {lab_pin.sym} 1100 -3470 0 1 {name=l293 lab=cyx}
C {lab_pin.sym} 1100 -3500 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -3500 0 0 {name=MCY w=24u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source drive, strong at low pin} 1110 -3460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -3530 0 1 {name=l295 lab=cyx}
C {lab_pin.sym} 1320 -3500 0 0 {name=l296 lab=ce}
C {lab_pin.sym} 1360 -3470 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1360 -3500 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -3500 0 0 {name=MCY2 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts leakage when off} 1370 -3460 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3690 0 1 {name=l299 lab=cp1}
C {lab_pin.sym} 280 -3720 0 0 {name=l300 lab=cp1}
C {lab_pin.sym} 320 -3750 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 320 -3720 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -3720 0 0 {name=MCD w=3.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source mirror, 1/15} 330 -3680 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3690 0 1 {name=l303 lab=vclamp}
C {lab_pin.sym} 540 -3720 0 0 {name=l304 lab=cp1}
C {lab_pin.sym} 580 -3750 0 1 {name=l305 lab=cfx}
C {lab_pin.sym} 580 -3720 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -3720 0 0 {name=MCF w=60u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sources 4 ma at slow cold} 590 -3680 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -3690 0 1 {name=l307 lab=cfx}
C {lab_pin.sym} 800 -3720 0 0 {name=l308 lab=ceb}
C {lab_pin.sym} 840 -3750 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 840 -3720 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -3720 0 0 {name=MCF2 w=120u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, cuts leakage when off} 850 -3680 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -3750 0 1 {name=l311 lab=cd1}
C {lab_pin.sym} 1060 -3720 0 0 {name=l312 lab=ceb}
C {lab_pin.sym} 1100 -3690 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1100 -3720 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -3720 0 0 {name=MCP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off when not driving} 1110 -3680 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -3750 0 1 {name=l315 lab=cd2}
C {lab_pin.sym} 1320 -3720 0 0 {name=l316 lab=ceb}
C {lab_pin.sym} 1360 -3690 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 1360 -3720 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -3720 0 0 {name=MCP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off when not driving} 1370 -3680 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3910 0 1 {name=l319 lab=cp1}
C {lab_pin.sym} 280 -3940 0 0 {name=l320 lab=ce}
C {lab_pin.sym} 320 -3970 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 320 -3940 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -3940 0 0 {name=MCP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off when not driving} 330 -3900 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3970 0 1 {name=l323 lab=ifp}
C {lab_pin.sym} 540 -3940 0 0 {name=l324 lab=clamp_en}
C {lab_pin.sym} 580 -3910 0 1 {name=l325 lab=vclamp}
C {lab_pin.sym} 580 -3940 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -3940 0 0 {name=SP w=100u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch} 590 -3900 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -3970 0 1 {name=l327 lab=ifn}
C {lab_pin.sym} 800 -3940 0 0 {name=l328 lab=clamp_en}
C {lab_pin.sym} 840 -3910 0 1 {name=l329 lab=vclamp}
C {lab_pin.sym} 840 -3940 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -3940 0 0 {name=SN w=100u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch} 850 -3900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -3910 0 1 {name=l331 lab=ka}
C {lab_pin.sym} 1060 -3940 0 0 {name=l332 lab=cp1}
C {lab_pin.sym} 1100 -3970 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1100 -3940 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -3940 0 0 {name=MK1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source sense, 1/100} 1110 -3900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -3910 0 1 {name=l335 lab=kb}
C {lab_pin.sym} 1320 -3940 0 0 {name=l336 lab=cp1}
C {lab_pin.sym} 1360 -3970 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 1360 -3940 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -3940 0 0 {name=MK2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source sense, 1/100} 1370 -3900 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -4190 0 1 {name=l339 lab=ka}
C {lab_pin.sym} 280 -4160 0 0 {name=l340 lab=cd1}
C {lab_pin.sym} 320 -4130 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 320 -4160 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -4160 0 0 {name=MK5 w=1.6u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink sense, 1/100} 330 -4120 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -4190 0 1 {name=l343 lab=kb}
C {lab_pin.sym} 540 -4160 0 0 {name=l344 lab=cd1}
C {lab_pin.sym} 580 -4130 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 580 -4160 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -4160 0 0 {name=MK6 w=1.6u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink sense, 1/100} 590 -4120 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -4190 0 1 {name=l347 lab=ka}
C {lab_pin.sym} 800 -4160 0 0 {name=l348 lab=nb}
C {lab_pin.sym} 840 -4130 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 840 -4160 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -4160 0 0 {name=MK7 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold 1.5 ua, 0.15 ma out} 850 -4120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4130 0 1 {name=l351 lab=kb}
C {lab_pin.sym} 1060 -4160 0 0 {name=l352 lab=pbc}
C {lab_pin.sym} 1100 -4190 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1100 -4160 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -4160 0 0 {name=MK8 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {threshold 1.5 ua, 0.15 ma out} 1110 -4120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -4130 0 1 {name=l355 lab=dl}
C {lab_pin.sym} 1320 -4160 0 0 {name=l356 lab=ceb}
C {lab_pin.sym} 1360 -4190 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1360 -4160 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -4160 0 0 {name=MD1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow rise, blanks cm_ok} 1370 -4120 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -4410 0 1 {name=l359 lab=dl}
C {lab_pin.sym} 280 -4380 0 0 {name=l360 lab=ceb}
C {lab_pin.sym} 320 -4350 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 320 -4380 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -4380 0 0 {name=MD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast reset} 330 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -4410 0 1 {name=l363 lab=dl}
C {lab_pin.sym} 560 -4350 0 1 {name=l364 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -4380 0 0 {name=CD1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {blanking delay} 590 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -4410 0 1 {name=l365 lab=dlb}
C {lab_pin.sym} 800 -4380 0 0 {name=l366 lab=dl}
C {lab_pin.sym} 840 -4350 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 840 -4380 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -4380 0 0 {name=MD3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {blanking inverter} 850 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4350 0 1 {name=l369 lab=dlb}
C {lab_pin.sym} 1060 -4380 0 0 {name=l370 lab=dl}
C {lab_pin.sym} 1100 -4410 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1100 -4380 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -4380 0 0 {name=MD4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {blanking inverter} 1110 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -4410 0 1 {name=l373 lab=ka}
C {lab_pin.sym} 1320 -4380 0 0 {name=l374 lab=ceb}
C {lab_pin.sym} 1360 -4350 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1360 -4380 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -4380 0 0 {name=MK21 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {flag defined when off} 1370 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -4570 0 1 {name=l377 lab=kb}
C {lab_pin.sym} 280 -4600 0 0 {name=l378 lab=ce}
C {lab_pin.sym} 320 -4630 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 320 -4600 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -4600 0 0 {name=MK22 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flag defined when off} 330 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -4630 0 1 {name=l381 lab=kbb}
C {lab_pin.sym} 540 -4600 0 0 {name=l382 lab=kb}
C {lab_pin.sym} 580 -4570 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 580 -4600 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -4600 0 0 {name=MK9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink flag inverter} 590 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -4570 0 1 {name=l385 lab=kbb}
C {lab_pin.sym} 800 -4600 0 0 {name=l386 lab=kb}
C {lab_pin.sym} 840 -4630 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 840 -4600 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -4600 0 0 {name=MK10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sink flag inverter} 850 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4630 0 1 {name=l389 lab=okb}
C {lab_pin.sym} 1060 -4600 0 0 {name=l390 lab=dlb}
C {lab_pin.sym} 1100 -4570 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 1100 -4600 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -4600 0 0 {name=MK11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ok nor} 1110 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -4630 0 1 {name=l393 lab=okb}
C {lab_pin.sym} 1320 -4600 0 0 {name=l394 lab=ka}
C {lab_pin.sym} 1360 -4570 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 1360 -4600 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -4600 0 0 {name=MK12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ok nor} 1370 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -4850 0 1 {name=l397 lab=okb}
C {lab_pin.sym} 280 -4820 0 0 {name=l398 lab=kbb}
C {lab_pin.sym} 320 -4790 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 320 -4820 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -4820 0 0 {name=MK13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ok nor} 330 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -4790 0 1 {name=l401 lab=ok1}
C {lab_pin.sym} 540 -4820 0 0 {name=l402 lab=dlb}
C {lab_pin.sym} 580 -4850 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 580 -4820 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -4820 0 0 {name=MK14 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ok nor} 590 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -4790 0 1 {name=l405 lab=ok2}
C {lab_pin.sym} 800 -4820 0 0 {name=l406 lab=ka}
C {lab_pin.sym} 840 -4850 0 1 {name=l407 lab=ok1}
C {lab_pin.sym} 840 -4820 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -4820 0 0 {name=MK15 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ok nor} 850 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4790 0 1 {name=l409 lab=okb}
C {lab_pin.sym} 1060 -4820 0 0 {name=l410 lab=kbb}
C {lab_pin.sym} 1100 -4850 0 1 {name=l411 lab=ok2}
C {lab_pin.sym} 1100 -4820 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -4820 0 0 {name=MK16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ok nor} 1110 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -4850 0 1 {name=l413 lab=okc}
C {lab_pin.sym} 1320 -4820 0 0 {name=l414 lab=okb}
C {lab_pin.sym} 1360 -4790 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1360 -4820 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -4820 0 0 {name=MK17 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ok buffer} 1370 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -5010 0 1 {name=l417 lab=okc}
C {lab_pin.sym} 280 -5040 0 0 {name=l418 lab=okb}
C {lab_pin.sym} 320 -5070 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 320 -5040 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -5040 0 0 {name=MK18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ok buffer} 330 -5000 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -5070 0 1 {name=l421 lab=cm_ok}
C {lab_pin.sym} 540 -5040 0 0 {name=l422 lab=okc}
C {lab_pin.sym} 580 -5010 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 580 -5040 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -5040 0 0 {name=MK19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ok buffer} 590 -5000 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -5010 0 1 {name=l425 lab=cm_ok}
C {lab_pin.sym} 800 -5040 0 0 {name=l426 lab=okc}
C {lab_pin.sym} 840 -5070 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 840 -5040 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -5040 0 0 {name=MK20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ok buffer} 850 -5000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -5070 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 1080 -5010 0 1 {name=l430 lab=pr}
C {sg13g2_pr/rhigh.sym} 1080 -5040 0 0 {name=RP1 body=vss w=0.5u l=338u b=0 m=1 model=rhigh spiceprefix=X}
T {power-on delay, 1 mohm} 1110 -5000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -5070 0 1 {name=l431 lab=pr}
C {lab_pin.sym} 1340 -5010 0 1 {name=l432 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -5040 0 0 {name=CP1 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
T {power-on delay, 2 pf} 1370 -5000 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -5230 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 280 -5260 0 0 {name=l434 lab=vdd}
C {lab_pin.sym} 320 -5290 0 1 {name=l435 lab=pr}
C {lab_pin.sym} 320 -5260 0 1 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -5260 0 0 {name=MP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {discharge on supply loss} 330 -5220 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -5230 0 1 {name=l437 lab=pa}
C {lab_pin.sym} 540 -5260 0 0 {name=l438 lab=pr}
C {lab_pin.sym} 580 -5290 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 580 -5260 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -5260 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {schmitt trigger} 590 -5220 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -5230 0 1 {name=l441 lab=ps}
C {lab_pin.sym} 800 -5260 0 0 {name=l442 lab=pr}
C {lab_pin.sym} 840 -5290 0 1 {name=l443 lab=pa}
C {lab_pin.sym} 840 -5260 0 1 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -5260 0 0 {name=MP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {schmitt trigger} 850 -5220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -5230 0 1 {name=l445 lab=pa}
C {lab_pin.sym} 1060 -5260 0 0 {name=l446 lab=ps}
C {lab_pin.sym} 1100 -5290 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1100 -5260 0 1 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -5260 0 0 {name=MP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {schmitt feedback} 1110 -5220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -5290 0 1 {name=l449 lab=na}
C {lab_pin.sym} 1320 -5260 0 0 {name=l450 lab=pr}
C {lab_pin.sym} 1360 -5230 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 1360 -5260 0 1 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -5260 0 0 {name=MP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {schmitt trigger} 1370 -5220 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -5510 0 1 {name=l453 lab=ps}
C {lab_pin.sym} 280 -5480 0 0 {name=l454 lab=pr}
C {lab_pin.sym} 320 -5450 0 1 {name=l455 lab=na}
C {lab_pin.sym} 320 -5480 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -5480 0 0 {name=MP5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {schmitt trigger} 330 -5440 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -5510 0 1 {name=l457 lab=na}
C {lab_pin.sym} 540 -5480 0 0 {name=l458 lab=ps}
C {lab_pin.sym} 580 -5450 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 580 -5480 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -5480 0 0 {name=MP6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {schmitt feedback} 590 -5440 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -5510 0 1 {name=l461 lab=pq}
C {lab_pin.sym} 800 -5480 0 0 {name=l462 lab=ps}
C {lab_pin.sym} 840 -5450 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 840 -5480 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -5480 0 0 {name=MP7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {por buffer} 850 -5440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -5450 0 1 {name=l465 lab=pq}
C {lab_pin.sym} 1060 -5480 0 0 {name=l466 lab=ps}
C {lab_pin.sym} 1100 -5510 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 1100 -5480 0 1 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -5480 0 0 {name=MP8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {por buffer} 1110 -5440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -5510 0 1 {name=l469 lab=por}
C {lab_pin.sym} 1320 -5480 0 0 {name=l470 lab=pq}
C {lab_pin.sym} 1360 -5450 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 1360 -5480 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -5480 0 0 {name=MP9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {por buffer} 1370 -5440 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -5670 0 1 {name=l473 lab=por}
C {lab_pin.sym} 280 -5700 0 0 {name=l474 lab=pq}
C {lab_pin.sym} 320 -5730 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 320 -5700 0 1 {name=l476 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -5700 0 0 {name=MP10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {por buffer} 330 -5660 0 0 0.15 0.15 {}
