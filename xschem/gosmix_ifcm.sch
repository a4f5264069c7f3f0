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
C {ipin.sym} 40 -400 0 0 {name=p13 lab=bias_b}
C {ipin.sym} 40 -430 0 0 {name=p14 lab=pw}
C {ipin.sym} 40 -460 0 0 {name=p15 lab=pwb}
C {ipin.sym} 40 -490 0 0 {name=p16 lab=pwd}
C {ipin.sym} 40 -520 0 0 {name=p17 lab=cs}
C {ipin.sym} 40 -550 0 0 {name=p18 lab=pwb2}
C {opin.sym} 40 -580 0 0 {name=p19 lab=ppd}
C {iopin.sym} 40 -610 0 0 {name=p20 lab=vdd}
C {iopin.sym} 40 -640 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 1100 -450 0 1 {name=l1 lab=pb}
C {lab_pin.sym} 1060 -420 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 1100 -390 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1100 -420 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MB1 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always-on bias from iref, 0.25 ua} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -390 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 1320 -420 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 1360 -450 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1360 -420 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=MB2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always-on bias diode} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -610 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 280 -640 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 320 -670 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -640 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=MT w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair tail, 1 ua in every state} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -670 0 1 {name=l13 lab=ifp}
C {lab_pin.sym} 560 -610 0 1 {name=l14 lab=sno}
C {sg13g2_pr/rhigh.sym} 560 -640 0 0 {name=RSP body=vss w=0.5u l=40u b=0 m=1 model=rhigh spiceprefix=X}
T {pin sense, 110 kohm} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -670 0 1 {name=l15 lab=ifn}
C {lab_pin.sym} 820 -610 0 1 {name=l16 lab=sno}
C {sg13g2_pr/rhigh.sym} 820 -640 0 0 {name=RSN body=vss w=0.5u l=40u b=0 m=1 model=rhigh spiceprefix=X}
T {pin sense, 110 kohm} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -610 0 1 {name=l17 lab=d1a}
C {lab_pin.sym} 1060 -640 0 0 {name=l18 lab=sni}
C {lab_pin.sym} 1100 -670 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 1100 -640 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -640 0 0 {name=M1A w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, pin side} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -610 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 1320 -640 0 0 {name=l22 lab=vifcm}
C {lab_pin.sym} 1360 -670 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 1360 -640 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -640 0 0 {name=M1B w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, reference side} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l25 lab=d1a}
C {lab_pin.sym} 280 -860 0 0 {name=l26 lab=d1a}
C {lab_pin.sym} 320 -830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=M1LA w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage mirror} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 540 -860 0 0 {name=l30 lab=d1a}
C {lab_pin.sym} 580 -830 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 -860 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -860 0 0 {name=M1LB w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage mirror} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l33 lab=pb2}
C {lab_pin.sym} 800 -860 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 840 -830 0 1 {name=l35 lab=b3x}
C {lab_pin.sym} 840 -860 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -860 0 0 {name=MB3 w=1u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage bias, a quarter of the if buffer bias} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l37 lab=b3x}
C {lab_pin.sym} 1060 -860 0 0 {name=l38 lab=bias_en}
C {lab_pin.sym} 1100 -830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 -860 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -860 0 0 {name=MB4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -830 0 1 {name=l41 lab=pb2}
C {lab_pin.sym} 1320 -860 0 0 {name=l42 lab=pb2}
C {lab_pin.sym} 1360 -890 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1360 -860 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=MB5 w=25u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage bias diode, weak inversion} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1050 0 1 {name=l45 lab=pb2}
C {lab_pin.sym} 280 -1080 0 0 {name=l46 lab=bias_en}
C {lab_pin.sym} 320 -1110 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 -1080 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1080 0 0 {name=MB6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l49 lab=cmo}
C {lab_pin.sym} 540 -1080 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 580 -1050 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 580 -1080 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1080 0 0 {name=M2N w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage, 32 ua at the balanced first stage} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1050 0 1 {name=l53 lab=cmo}
C {lab_pin.sym} 800 -1080 0 0 {name=l54 lab=pb2}
C {lab_pin.sym} 840 -1110 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 840 -1080 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1080 0 0 {name=M2L w=32u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage load, 32 ua, tracks the if buffer bias, saturated 0.1 v from vdd} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l57 lab=cmo}
C {lab_pin.sym} 1060 -1080 0 0 {name=l58 lab=bias_b}
C {lab_pin.sym} 1100 -1050 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1100 -1080 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1080 0 0 {name=MOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower gates low in power-down, blocks header leakage} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1110 0 1 {name=l61 lab=o1}
C {lab_pin.sym} 1320 -1080 0 0 {name=l62 lab=pw}
C {lab_pin.sym} 1360 -1050 0 1 {name=l63 lab=o1r}
C {lab_pin.sym} 1360 -1080 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1080 0 0 {name=MOD w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage output held at the second stage balance in the window} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l65 lab=o1r}
C {lab_pin.sym} 280 -1300 0 0 {name=l66 lab=o1r}
C {lab_pin.sym} 320 -1270 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 320 -1300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=M2R w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage balance replica, copy of m2n} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1270 0 1 {name=l69 lab=o1r}
C {lab_pin.sym} 540 -1300 0 0 {name=l70 lab=pb2}
C {lab_pin.sym} 580 -1330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 580 -1300 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1300 0 0 {name=M2RL w=18u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage balance replica, 18 um against 32 um in m2l because m2r runs at a lower drain voltage and carries more per width in weak inversion} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1330 0 1 {name=l73 lab=o1r}
C {lab_pin.sym} 820 -1270 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 -1300 0 0 {name=CR w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {holds the balance replica against the miller current of the precharge} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1080 -1270 0 1 {name=l76 lab=pb2}
C {sg13g2_pr/cap_cmim.sym} 1080 -1300 0 0 {name=CB2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {second stage bias decoupling} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1270 0 1 {name=l77 lab=vclamp}
C {lab_pin.sym} 1320 -1300 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 1360 -1330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1360 -1300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1300 0 0 {name=MH1 w=6u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down hold source, 1.5 ua covers the if sink leakage at fast and hot} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1550 0 1 {name=l81 lab=vclamp}
C {lab_pin.sym} 280 -1520 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 320 -1490 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 -1520 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1520 0 0 {name=MH2 w=3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down hold sink, keeps the first stage output near its clamped level at fast and hot, where the if sinks take most of the hold current} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1550 0 1 {name=l85 lab=ifp}
C {lab_pin.sym} 540 -1520 0 0 {name=l86 lab=clamp_en}
C {lab_pin.sym} 580 -1490 0 1 {name=l87 lab=vsw}
C {lab_pin.sym} 580 -1520 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1520 0 0 {name=SP w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l89 lab=ifn}
C {lab_pin.sym} 800 -1520 0 0 {name=l90 lab=clamp_en}
C {lab_pin.sym} 840 -1490 0 1 {name=l91 lab=vsw}
C {lab_pin.sym} 840 -1520 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=SN w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1990 0 1 {name=l93 lab=ppd}
C {lab_pin.sym} 1320 -1960 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1360 -1930 0 1 {name=l95 lab=mpx}
C {lab_pin.sym} 1360 -1960 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1960 0 0 {name=MPN w=8u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge current, twice the if buffer bias, 200 ua} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2210 0 1 {name=l97 lab=mpx}
C {lab_pin.sym} 280 -2180 0 0 {name=l98 lab=bias_en}
C {lab_pin.sym} 320 -2150 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 -2180 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2180 0 0 {name=MPNF w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts the mirror leakage in power-down} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2150 0 1 {name=l101 lab=ppd}
C {lab_pin.sym} 540 -2180 0 0 {name=l102 lab=ppd}
C {lab_pin.sym} 580 -2210 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 580 -2180 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2180 0 0 {name=MPD w=64u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge mirror, near weak inversion so the source works 0.1 v from vdd} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2210 0 1 {name=l105 lab=rdx}
C {lab_pin.sym} 800 -2180 0 0 {name=l106 lab=cmo}
C {lab_pin.sym} 840 -2150 0 1 {name=l107 lab=vclamp}
C {lab_pin.sym} 840 -2180 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2180 0 0 {name=MRD w=8.7u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica diode, width set at the corners for a balanced clamp at the end of the window} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2150 0 1 {name=l109 lab=rdx}
C {lab_pin.sym} 1060 -2180 0 0 {name=l110 lab=pwd}
C {lab_pin.sym} 1100 -2210 0 1 {name=l111 lab=cmo}
C {lab_pin.sym} 1100 -2180 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2180 0 0 {name=MRDW w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in the precharge window, a pmos since the net sits near vdd} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2210 0 1 {name=l113 lab=vclamp}
C {lab_pin.sym} 1320 -2180 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1360 -2150 0 1 {name=l115 lab=rsx}
C {lab_pin.sym} 1360 -2180 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2180 0 0 {name=MRS w=8u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes the replica diode current} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2430 0 1 {name=l117 lab=rsx}
C {lab_pin.sym} 280 -2400 0 0 {name=l118 lab=pw}
C {lab_pin.sym} 320 -2370 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 -2400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2400 0 0 {name=MRSW w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on in the precharge window} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2810 0 1 {name=l121 lab=pps}
C {lab_pin.sym} 540 -2840 0 0 {name=l122 lab=ppd}
C {lab_pin.sym} 580 -2870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 580 -2840 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2840 0 0 {name=MPS w=64u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge source into the follower bias net} 590 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2810 0 1 {name=l125 lab=cmo}
C {lab_pin.sym} 800 -2840 0 0 {name=l126 lab=pwd}
C {lab_pin.sym} 840 -2870 0 1 {name=l127 lab=pps}
C {lab_pin.sym} 840 -2840 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2840 0 0 {name=MPSW w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in the precharge window, a twin of mrdw so both open together} 850 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2870 0 1 {name=l129 lab=mcd}
C {lab_pin.sym} 1060 -2840 0 0 {name=l130 lab=cmo}
C {lab_pin.sym} 1100 -2810 0 1 {name=l131 lab=vclamp}
C {lab_pin.sym} 1100 -2840 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2840 0 0 {name=MCF w=30u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp follower, 1/6 replica of an if follower} 1110 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2810 0 1 {name=l133 lab=mcd}
C {lab_pin.sym} 1320 -2840 0 0 {name=l134 lab=pwb2}
C {lab_pin.sym} 1360 -2870 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1360 -2840 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2840 0 0 {name=MCH w=16.5u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the if follower header, its drop senses the clamp current} 1370 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3090 0 1 {name=l137 lab=vclamp}
C {lab_pin.sym} 280 -3060 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 320 -3030 0 1 {name=l139 lab=csx}
C {lab_pin.sym} 320 -3060 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -3060 0 0 {name=MCS w=34.4u l=0.26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp sink, 3% over a sixth of an if sink, which centres the settled clamp current in the detector window at every corner} 330 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3090 0 1 {name=l141 lab=csx}
C {lab_pin.sym} 540 -3060 0 0 {name=l142 lab=cs}
C {lab_pin.sym} 580 -3030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 580 -3060 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -3060 0 0 {name=MCS2 w=34.4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp sink foot, same width as the clamp sink} 590 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -4410 0 1 {name=l145 lab=o1}
C {lab_pin.sym} 300 -4350 0 1 {name=l146 lab=cmo}
C {sg13g2_pr/cap_cmim.sym} 300 -4380 0 0 {name=CC w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {miller compensation, 20 um damps the loop's recovery from the followers' turn-on at the slow corners} 330 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -4410 0 1 {name=l147 lab=vclamp}
C {lab_pin.sym} 560 -4350 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -4380 0 0 {name=CWV C=30f model=cparasitic spiceprefix=X}
T {clamp wiring to both pin switches} 590 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -4410 0 1 {name=l149 lab=sno}
C {lab_pin.sym} 820 -4350 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -4380 0 0 {name=CWS C=10f model=cparasitic spiceprefix=X}
T {sense wiring} 850 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4410 0 1 {name=l151 lab=o1}
C {lab_pin.sym} 1060 -4380 0 0 {name=l152 lab=pwb}
C {lab_pin.sym} 1100 -4350 0 1 {name=l153 lab=o1}
C {lab_pin.sym} 1100 -4380 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -4380 0 0 {name=MODD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half-size dummy of mod, takes back its channel charge at the end of the window} 1110 -4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -7930 0 1 {name=l155 lab=vclamp}
C {lab_pin.sym} 300 -7870 0 1 {name=l156 lab=vsw}
C {sg13g2_pr/rppd.sym} 300 -7900 0 0 {name=RCS body=vss w=5u l=2u b=0 m=1 model=rppd spiceprefix=X}
T {clamp current sense, 100 ohm, 5 mv at 50 ua for the detector} 330 -7860 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -6330 0 1 {name=l157 lab=mcd}
C {lab_pin.sym} 1060 -6360 0 0 {name=l158 lab=cs}
C {lab_pin.sym} 1100 -6390 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1100 -6360 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -6360 0 0 {name=MCDP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the clamp follower drain at the supply while its header is off, so the header does not leak} 1110 -6320 0 0 0.15 0.15 {}
