v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -40 0 0 {name=p1 lab=ifp}
C {iopin.sym} 40 -70 0 0 {name=p2 lab=ifn}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=vifcm}
C {ipin.sym} 40 -130 0 0 {name=p4 lab=iref}
C {ipin.sym} 40 -160 0 0 {name=p5 lab=ib}
C {ipin.sym} 40 -190 0 0 {name=p6 lab=bias_en}
C {ipin.sym} 40 -220 0 0 {name=p7 lab=clamp_en}
C {opin.sym} 40 -250 0 0 {name=p8 lab=cmo}
C {opin.sym} 40 -280 0 0 {name=p9 lab=sno}
C {ipin.sym} 40 -310 0 0 {name=p10 lab=sni}
C {opin.sym} 40 -340 0 0 {name=p11 lab=vclamp}
C {opin.sym} 40 -370 0 0 {name=p12 lab=vsw}
C {opin.sym} 40 -400 0 0 {name=p13 lab=ce}
C {iopin.sym} 40 -430 0 0 {name=p14 lab=vdd}
C {iopin.sym} 40 -460 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=bias_b}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias_en inverter} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -170 0 1 {name=l5 lab=bias_b}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 580 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias_en inverter} 590 -160 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 1100 -450 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 1060 -420 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 1100 -390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 -420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MB1 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always-on bias from iref, 0.25 ua} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -390 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 1320 -420 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1360 -450 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1360 -420 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=MB2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always-on bias diode} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -610 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 280 -640 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 320 -670 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 -640 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=MT w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair tail, 1 ua in every state} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -670 0 1 {name=l45 lab=ifp}
C {lab_pin.sym} 560 -610 0 1 {name=l46 lab=sno}
C {sg13g2_pr/rhigh.sym} 560 -640 0 0 {name=RSP body=vss w=0.5u l=40u b=0 m=1 model=rhigh spiceprefix=X}
T {pin sense, 110 kohm} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -670 0 1 {name=l47 lab=ifn}
C {lab_pin.sym} 820 -610 0 1 {name=l48 lab=sno}
C {sg13g2_pr/rhigh.sym} 820 -640 0 0 {name=RSN body=vss w=0.5u l=40u b=0 m=1 model=rhigh spiceprefix=X}
T {pin sense, 110 kohm} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -610 0 1 {name=l49 lab=d1a}
C {lab_pin.sym} 1060 -640 0 0 {name=l50 lab=sni}
C {lab_pin.sym} 1100 -670 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 1100 -640 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -640 0 0 {name=M1A w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, pin side} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -610 0 1 {name=l53 lab=o1}
C {lab_pin.sym} 1320 -640 0 0 {name=l54 lab=vifcm}
C {lab_pin.sym} 1360 -670 0 1 {name=l55 lab=s1}
C {lab_pin.sym} 1360 -640 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -640 0 0 {name=M1B w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, reference side} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l57 lab=d1a}
C {lab_pin.sym} 280 -860 0 0 {name=l58 lab=d1a}
C {lab_pin.sym} 320 -830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=M1LA w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage mirror} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l61 lab=o1}
C {lab_pin.sym} 540 -860 0 0 {name=l62 lab=d1a}
C {lab_pin.sym} 580 -830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 580 -860 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -860 0 0 {name=M1LB w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage mirror} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l65 lab=pb2}
C {lab_pin.sym} 800 -860 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 840 -830 0 1 {name=l67 lab=b3x}
C {lab_pin.sym} 840 -860 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -860 0 0 {name=MB3 w=1u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage bias, a quarter of the if buffer bias} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l69 lab=b3x}
C {lab_pin.sym} 1060 -860 0 0 {name=l70 lab=bias_en}
C {lab_pin.sym} 1100 -830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 -860 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -860 0 0 {name=MB4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -830 0 1 {name=l73 lab=pb2}
C {lab_pin.sym} 1320 -860 0 0 {name=l74 lab=pb2}
C {lab_pin.sym} 1360 -890 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1360 -860 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=MB5 w=25u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage bias diode, weak inversion} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1050 0 1 {name=l77 lab=pb2}
C {lab_pin.sym} 280 -1080 0 0 {name=l78 lab=bias_en}
C {lab_pin.sym} 320 -1110 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 320 -1080 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1080 0 0 {name=MB6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l81 lab=cmo}
C {lab_pin.sym} 540 -1080 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 580 -1050 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 580 -1080 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1080 0 0 {name=M2N w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage, 32 ua at the balanced first stage} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1050 0 1 {name=l85 lab=cmo}
C {lab_pin.sym} 800 -1080 0 0 {name=l86 lab=pb2}
C {lab_pin.sym} 840 -1110 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 840 -1080 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1080 0 0 {name=M2L w=32u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage load, 32 ua, tracks the if buffer bias, saturated 0.1 v from vdd} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l89 lab=cmo}
C {lab_pin.sym} 1060 -1080 0 0 {name=l90 lab=bias_b}
C {lab_pin.sym} 1100 -1050 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1100 -1080 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1080 0 0 {name=MOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower gates low in power-down, blocks header leakage} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1110 0 1 {name=l93 lab=o1}
C {lab_pin.sym} 1320 -1080 0 0 {name=l94 lab=pw}
C {lab_pin.sym} 1360 -1050 0 1 {name=l95 lab=o1r}
C {lab_pin.sym} 1360 -1080 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1080 0 0 {name=MOD w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage output held at the second stage balance in the window} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l97 lab=o1r}
C {lab_pin.sym} 280 -1300 0 0 {name=l98 lab=o1r}
C {lab_pin.sym} 320 -1270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 -1300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=M2R w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage balance replica, copy of m2n} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1270 0 1 {name=l101 lab=o1r}
C {lab_pin.sym} 540 -1300 0 0 {name=l102 lab=pb2}
C {lab_pin.sym} 580 -1330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 580 -1300 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1300 0 0 {name=M2RL w=18u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage balance replica, 18 um against 32 um in m2l because m2r runs at a lower drain voltage and carries more per width in weak inversion} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1330 0 1 {name=l105 lab=o1r}
C {lab_pin.sym} 820 -1270 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 -1300 0 0 {name=CR w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {holds the balance replica against the miller current of the precharge} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1330 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1080 -1270 0 1 {name=l108 lab=pb2}
C {sg13g2_pr/cap_cmim.sym} 1080 -1300 0 0 {name=CB2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {second stage bias decoupling} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1270 0 1 {name=l109 lab=vclamp}
C {lab_pin.sym} 1320 -1300 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 1360 -1330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1360 -1300 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1300 0 0 {name=MH1 w=6u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down hold source, 1.5 ua covers the if sink leakage at fast and hot} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1550 0 1 {name=l113 lab=vclamp}
C {lab_pin.sym} 280 -1520 0 0 {name=l114 lab=o1}
C {lab_pin.sym} 320 -1490 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 320 -1520 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1520 0 0 {name=MH2 w=3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down hold sink, keeps the first stage output near its clamped level at fast and hot, where the if sinks take most of the hold current} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1550 0 1 {name=l117 lab=ifp}
C {lab_pin.sym} 540 -1520 0 0 {name=l118 lab=clamp_en}
C {lab_pin.sym} 580 -1490 0 1 {name=l119 lab=vsw}
C {lab_pin.sym} 580 -1520 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1520 0 0 {name=SP w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l121 lab=ifn}
C {lab_pin.sym} 800 -1520 0 0 {name=l122 lab=clamp_en}
C {lab_pin.sym} 840 -1490 0 1 {name=l123 lab=vsw}
C {lab_pin.sym} 840 -1520 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=SN w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1490 0 1 {name=l125 lab=dw}
C {lab_pin.sym} 1060 -1520 0 0 {name=l126 lab=ppd}
C {lab_pin.sym} 1100 -1550 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1100 -1520 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1520 0 0 {name=MW1 w=4u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12 ua from the precharge mirror, ends the window} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1550 0 1 {name=l129 lab=dw}
C {lab_pin.sym} 1320 -1520 0 0 {name=l130 lab=bias_b}
C {lab_pin.sym} 1360 -1490 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1360 -1520 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1520 0 0 {name=MW2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window reset in power-down} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1770 0 1 {name=l133 lab=dw}
C {lab_pin.sym} 300 -1710 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -1740 0 0 {name=CW w=21u l=21u m=1 model=cap_cmim spiceprefix=X}
T {window delay, near 70 ns, past the settling of the if amplifier} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1770 0 1 {name=l135 lab=dwb}
C {lab_pin.sym} 540 -1740 0 0 {name=l136 lab=dw}
C {lab_pin.sym} 580 -1710 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 580 -1740 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1740 0 0 {name=MW3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window inverter} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1710 0 1 {name=l139 lab=dwb}
C {lab_pin.sym} 800 -1740 0 0 {name=l140 lab=dw}
C {lab_pin.sym} 840 -1770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 840 -1740 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1740 0 0 {name=MW4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window inverter} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1770 0 1 {name=l143 lab=pwb}
C {lab_pin.sym} 1060 -1740 0 0 {name=l144 lab=bias_en}
C {lab_pin.sym} 1100 -1710 0 1 {name=l145 lab=w5x}
C {lab_pin.sym} 1100 -1740 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1740 0 0 {name=MW5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window nand} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1770 0 1 {name=l147 lab=w5x}
C {lab_pin.sym} 1320 -1740 0 0 {name=l148 lab=dwb}
C {lab_pin.sym} 1360 -1710 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1360 -1740 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1740 0 0 {name=MW6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window nand} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1930 0 1 {name=l151 lab=pwb}
C {lab_pin.sym} 280 -1960 0 0 {name=l152 lab=bias_en}
C {lab_pin.sym} 320 -1990 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 320 -1960 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1960 0 0 {name=MW7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window nand} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1930 0 1 {name=l155 lab=pwb}
C {lab_pin.sym} 540 -1960 0 0 {name=l156 lab=dwb}
C {lab_pin.sym} 580 -1990 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 580 -1960 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1960 0 0 {name=MW8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window nand} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1990 0 1 {name=l159 lab=pw}
C {lab_pin.sym} 800 -1960 0 0 {name=l160 lab=pwb}
C {lab_pin.sym} 840 -1930 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 840 -1960 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1960 0 0 {name=MW9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window inverter} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1930 0 1 {name=l163 lab=pw}
C {lab_pin.sym} 1060 -1960 0 0 {name=l164 lab=pwb}
C {lab_pin.sym} 1100 -1990 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1100 -1960 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1960 0 0 {name=MW10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window inverter} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1990 0 1 {name=l167 lab=ppd}
C {lab_pin.sym} 1320 -1960 0 0 {name=l168 lab=ib}
C {lab_pin.sym} 1360 -1930 0 1 {name=l169 lab=mpx}
C {lab_pin.sym} 1360 -1960 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1960 0 0 {name=MPN w=8u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge current, twice the if buffer bias, 200 ua} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2210 0 1 {name=l171 lab=mpx}
C {lab_pin.sym} 280 -2180 0 0 {name=l172 lab=bias_en}
C {lab_pin.sym} 320 -2150 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 320 -2180 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2180 0 0 {name=MPNF w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts the mirror leakage in power-down} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2150 0 1 {name=l175 lab=ppd}
C {lab_pin.sym} 540 -2180 0 0 {name=l176 lab=ppd}
C {lab_pin.sym} 580 -2210 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 580 -2180 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2180 0 0 {name=MPD w=64u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge mirror, near weak inversion so the source works 0.1 v from vdd} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2210 0 1 {name=l179 lab=rdx}
C {lab_pin.sym} 800 -2180 0 0 {name=l180 lab=cmo}
C {lab_pin.sym} 840 -2150 0 1 {name=l181 lab=vclamp}
C {lab_pin.sym} 840 -2180 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2180 0 0 {name=MRD w=8.7u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica diode, width set at the corners for a balanced clamp at the end of the window} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2150 0 1 {name=l183 lab=rdx}
C {lab_pin.sym} 1060 -2180 0 0 {name=l184 lab=pwd}
C {lab_pin.sym} 1100 -2210 0 1 {name=l185 lab=cmo}
C {lab_pin.sym} 1100 -2180 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2180 0 0 {name=MRDW w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in the precharge window, a pmos since the net sits near vdd} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2210 0 1 {name=l187 lab=vclamp}
C {lab_pin.sym} 1320 -2180 0 0 {name=l188 lab=ib}
C {lab_pin.sym} 1360 -2150 0 1 {name=l189 lab=rsx}
C {lab_pin.sym} 1360 -2180 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2180 0 0 {name=MRS w=8u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes the replica diode current} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2430 0 1 {name=l191 lab=rsx}
C {lab_pin.sym} 280 -2400 0 0 {name=l192 lab=pw}
C {lab_pin.sym} 320 -2370 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 320 -2400 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2400 0 0 {name=MRSW w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on in the precharge window} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2430 0 1 {name=l195 lab=csb}
C {lab_pin.sym} 800 -2400 0 0 {name=l196 lab=pwb}
C {lab_pin.sym} 840 -2370 0 1 {name=l197 lab=s2x}
C {lab_pin.sym} 840 -2400 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2400 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp follower on after the precharge window, in every state with the bias on} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2430 0 1 {name=l199 lab=s2x}
C {lab_pin.sym} 1060 -2400 0 0 {name=l200 lab=bias_en}
C {lab_pin.sym} 1100 -2370 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1100 -2400 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2400 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive after the window, nand} 1110 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2590 0 1 {name=l203 lab=csb}
C {lab_pin.sym} 280 -2620 0 0 {name=l204 lab=pwb}
C {lab_pin.sym} 320 -2650 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 320 -2620 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2620 0 0 {name=MS5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive after the window, nand} 330 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2590 0 1 {name=l207 lab=csb}
C {lab_pin.sym} 540 -2620 0 0 {name=l208 lab=bias_en}
C {lab_pin.sym} 580 -2650 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 580 -2620 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2620 0 0 {name=MS6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive after the window, nand} 590 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2650 0 1 {name=l211 lab=cs}
C {lab_pin.sym} 800 -2620 0 0 {name=l212 lab=csb}
C {lab_pin.sym} 840 -2590 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 840 -2620 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2620 0 0 {name=MS7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive inverter} 850 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2590 0 1 {name=l215 lab=cs}
C {lab_pin.sym} 1060 -2620 0 0 {name=l216 lab=csb}
C {lab_pin.sym} 1100 -2650 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1100 -2620 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2620 0 0 {name=MS8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive inverter} 1110 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2650 0 1 {name=l219 lab=pwb2}
C {lab_pin.sym} 1320 -2620 0 0 {name=l220 lab=cs}
C {lab_pin.sym} 1360 -2590 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1360 -2620 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2620 0 0 {name=MS9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {header drive} 1370 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2810 0 1 {name=l223 lab=pwb2}
C {lab_pin.sym} 280 -2840 0 0 {name=l224 lab=cs}
C {lab_pin.sym} 320 -2870 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 320 -2840 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2840 0 0 {name=MS10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header drive} 330 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2810 0 1 {name=l227 lab=pps}
C {lab_pin.sym} 540 -2840 0 0 {name=l228 lab=ppd}
C {lab_pin.sym} 580 -2870 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 580 -2840 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2840 0 0 {name=MPS w=64u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge source into the follower bias net} 590 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2810 0 1 {name=l231 lab=cmo}
C {lab_pin.sym} 800 -2840 0 0 {name=l232 lab=pwd}
C {lab_pin.sym} 840 -2870 0 1 {name=l233 lab=pps}
C {lab_pin.sym} 840 -2840 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2840 0 0 {name=MPSW w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in the precharge window, a twin of mrdw so both open together} 850 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2870 0 1 {name=l235 lab=mcd}
C {lab_pin.sym} 1060 -2840 0 0 {name=l236 lab=cmo}
C {lab_pin.sym} 1100 -2810 0 1 {name=l237 lab=vclamp}
C {lab_pin.sym} 1100 -2840 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2840 0 0 {name=MCF w=30u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp follower, 1/6 replica of an if follower} 1110 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2810 0 1 {name=l239 lab=mcd}
C {lab_pin.sym} 1320 -2840 0 0 {name=l240 lab=pwb2}
C {lab_pin.sym} 1360 -2870 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1360 -2840 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2840 0 0 {name=MCH w=16.5u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the if follower header, its drop senses the clamp current} 1370 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3090 0 1 {name=l243 lab=vclamp}
C {lab_pin.sym} 280 -3060 0 0 {name=l244 lab=ib}
C {lab_pin.sym} 320 -3030 0 1 {name=l245 lab=csx}
C {lab_pin.sym} 320 -3060 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -3060 0 0 {name=MCS w=33.6u l=0.26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp sink, 1/6 replica of an if sink} 330 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3090 0 1 {name=l247 lab=csx}
C {lab_pin.sym} 540 -3060 0 0 {name=l248 lab=cs}
C {lab_pin.sym} 580 -3030 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 580 -3060 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -3060 0 0 {name=MCS2 w=33.6u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp sink foot, 1/6 of an if sink foot} 590 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -4410 0 1 {name=l251 lab=o1}
C {lab_pin.sym} 300 -4350 0 1 {name=l252 lab=cmo}
C {sg13g2_pr/cap_cmim.sym} 300 -4380 0 0 {name=CC w=17u l=17u m=1 model=cap_cmim spiceprefix=X}
T {miller compensation, 17 um for 45 degrees at slow_cold behind the 180 um followers} 330 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -4410 0 1 {name=l253 lab=vclamp}
C {lab_pin.sym} 560 -4350 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -4380 0 0 {name=CWV C=30f model=cparasitic spiceprefix=X}
T {clamp wiring to both pin switches} 590 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -4410 0 1 {name=l255 lab=sno}
C {lab_pin.sym} 820 -4350 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -4380 0 0 {name=CWS C=10f model=cparasitic spiceprefix=X}
T {sense wiring} 850 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4410 0 1 {name=l257 lab=o1}
C {lab_pin.sym} 1060 -4380 0 0 {name=l258 lab=pwb}
C {lab_pin.sym} 1100 -4350 0 1 {name=l259 lab=o1}
C {lab_pin.sym} 1100 -4380 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -4380 0 0 {name=MODD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy of mod, takes back its channel charge at the end of the window} 1110 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4630 0 1 {name=l261 lab=pwn}
C {lab_pin.sym} 1060 -4600 0 0 {name=l262 lab=pwb}
C {lab_pin.sym} 1100 -4570 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1100 -4600 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -4600 0 0 {name=MWD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch delay, so mod opens before the precharge switches} 1110 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -4570 0 1 {name=l265 lab=pwn}
C {lab_pin.sym} 1320 -4600 0 0 {name=l266 lab=pwb}
C {lab_pin.sym} 1360 -4630 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1360 -4600 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -4600 0 0 {name=MWD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch delay} 1370 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -4850 0 1 {name=l269 lab=pwd}
C {lab_pin.sym} 280 -4820 0 0 {name=l270 lab=pwn}
C {lab_pin.sym} 320 -4790 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 320 -4820 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -4820 0 0 {name=MWD3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge switch driver} 330 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -4790 0 1 {name=l273 lab=pwd}
C {lab_pin.sym} 540 -4820 0 0 {name=l274 lab=pwn}
C {lab_pin.sym} 580 -4850 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 580 -4820 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -4820 0 0 {name=MWD4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge switch driver, strong so both switches open on a sharp edge} 590 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -7930 0 1 {name=l277 lab=vclamp}
C {lab_pin.sym} 300 -7870 0 1 {name=l278 lab=vsw}
C {sg13g2_pr/rppd.sym} 300 -7900 0 0 {name=RCS body=vss w=5u l=2u b=0 m=1 model=rppd spiceprefix=X}
T {clamp current sense, 100 ohm, 5 mv at 50 ua for the detector} 330 -7860 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -7930 0 1 {name=l279 lab=mcd}
C {lab_pin.sym} 540 -7900 0 0 {name=l280 lab=pwb2}
C {lab_pin.sym} 580 -7870 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 580 -7900 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -7900 0 0 {name=MCDP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the clamp follower drain while its header is off} 590 -7860 0 0 0.15 0.15 {}
