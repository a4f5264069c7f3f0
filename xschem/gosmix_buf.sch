v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=inn}
C {iopin.sym} 40 -100 0 0 {name=p3 lab=ifp}
C {iopin.sym} 40 -130 0 0 {name=p4 lab=ifn}
C {ipin.sym} 40 -160 0 0 {name=p5 lab=bias_en}
C {ipin.sym} 40 -190 0 0 {name=p6 lab=clamp_en}
C {ipin.sym} 40 -220 0 0 {name=p7 lab=vifcm}
C {opin.sym} 40 -250 0 0 {name=p8 lab=cmo}
C {ipin.sym} 40 -280 0 0 {name=p9 lab=cmi}
C {ipin.sym} 40 -310 0 0 {name=p10 lab=ib}
C {iopin.sym} 40 -340 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -370 0 0 {name=p12 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MND w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {constant-gm reference diode, 100 ua} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -170 0 1 {name=l5 lab=clamp_b}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=clamp_en}
C {lab_pin.sym} 580 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MINP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp_en inverter, weak so the feet ramp the sinks in} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -230 0 1 {name=l9 lab=clamp_b}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=clamp_en}
C {lab_pin.sym} 840 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp_en inverter} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -170 0 1 {name=l13 lab=bias_b}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=bias_en}
C {lab_pin.sym} 1100 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MBIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias_en inverter} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l17 lab=bias_b}
C {lab_pin.sym} 1320 -200 0 0 {name=l18 lab=bias_en}
C {lab_pin.sym} 1360 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1360 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=MBIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias_en inverter} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -450 0 1 {name=l21 lab=cmo}
C {lab_pin.sym} 280 -420 0 0 {name=l22 lab=bias_b}
C {lab_pin.sym} 320 -390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MOFFN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower gates low in power-down, blocks header leakage} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l25 lab=ib}
C {lab_pin.sym} 540 -420 0 0 {name=l26 lab=clamp_b}
C {lab_pin.sym} 580 -390 0 1 {name=l27 lab=nsk}
C {lab_pin.sym} 580 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MSW w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink gate pass switch} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l29 lab=nsk}
C {lab_pin.sym} 800 -420 0 0 {name=l30 lab=clamp_en}
C {lab_pin.sym} 840 -390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 840 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MSO w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink gate pulled low while clamped} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -390 0 1 {name=l33 lab=hx}
C {lab_pin.sym} 1060 -420 0 0 {name=l34 lab=clamp_en}
C {lab_pin.sym} 1100 -450 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 -420 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -420 0 0 {name=MHAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header driver first stage} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l37 lab=hx}
C {lab_pin.sym} 1320 -420 0 0 {name=l38 lab=clamp_en}
C {lab_pin.sym} 1360 -390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1360 -420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=MHAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {header driver first stage} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -610 0 1 {name=l41 lab=hdr}
C {lab_pin.sym} 280 -640 0 0 {name=l42 lab=hx}
C {lab_pin.sym} 320 -670 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 -640 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=MHIP w=16u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong driver so the header leads the sinks} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l45 lab=hdr}
C {lab_pin.sym} 540 -640 0 0 {name=l46 lab=hx}
C {lab_pin.sym} 580 -610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 -640 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=MHIN w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong driver so the header leads the sinks} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -610 0 1 {name=l49 lab=vdh}
C {lab_pin.sym} 800 -640 0 0 {name=l50 lab=hdr}
C {lab_pin.sym} 840 -670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 840 -640 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -640 0 0 {name=MHD w=200u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower drain header, 10 ma at 20 mv} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -670 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 1080 -610 0 1 {name=l54 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 1080 -640 0 0 {name=CP w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
T {gate coupling, 2 pf} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -670 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 1340 -610 0 1 {name=l56 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1340 -640 0 0 {name=CN w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
T {gate coupling, 2 pf} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -890 0 1 {name=l57 lab=gp}
C {lab_pin.sym} 300 -830 0 1 {name=l58 lab=cmi}
C {sg13g2_pr/rhigh.sym} 300 -860 0 0 {name=RP body=vss w=0.5u l=1.6u b=0 m=1 model=rhigh spiceprefix=X}
T {gate bias, 4.4 kohm, fast recovery of the turn-on dip} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -890 0 1 {name=l59 lab=gn}
C {lab_pin.sym} 560 -830 0 1 {name=l60 lab=cmi}
C {sg13g2_pr/rhigh.sym} 560 -860 0 0 {name=RN body=vss w=0.5u l=1.6u b=0 m=1 model=rhigh spiceprefix=X}
T {gate bias, 4.4 kohm, fast recovery of the turn-on dip} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l61 lab=vdh}
C {lab_pin.sym} 800 -860 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 840 -830 0 1 {name=l63 lab=ifp}
C {lab_pin.sym} 840 -860 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -860 0 0 {name=MFP w=120u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, gm near 50 ms at 5 ma} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l65 lab=vdh}
C {lab_pin.sym} 1060 -860 0 0 {name=l66 lab=gn}
C {lab_pin.sym} 1100 -830 0 1 {name=l67 lab=ifn}
C {lab_pin.sym} 1100 -860 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -860 0 0 {name=MFN w=120u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, gm near 50 ms at 5 ma} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -890 0 1 {name=l69 lab=ifp}
C {lab_pin.sym} 1320 -860 0 0 {name=l70 lab=nsk}
C {lab_pin.sym} 1360 -830 0 1 {name=l71 lab=fp}
C {lab_pin.sym} 1360 -860 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -860 0 0 {name=MSP w=200u l=0.26u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower sink, 5 ma} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1110 0 1 {name=l73 lab=fp}
C {lab_pin.sym} 280 -1080 0 0 {name=l74 lab=clamp_b}
C {lab_pin.sym} 320 -1050 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 -1080 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1080 0 0 {name=MFTP w=400u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot, 12 mv at 5 ma, stacks the sink off while clamped} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l77 lab=ifn}
C {lab_pin.sym} 540 -1080 0 0 {name=l78 lab=nsk}
C {lab_pin.sym} 580 -1050 0 1 {name=l79 lab=fn}
C {lab_pin.sym} 580 -1080 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1080 0 0 {name=MSN w=200u l=0.26u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower sink, 5 ma} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1110 0 1 {name=l81 lab=fn}
C {lab_pin.sym} 800 -1080 0 0 {name=l82 lab=clamp_b}
C {lab_pin.sym} 840 -1050 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 840 -1080 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1080 0 0 {name=MFTN w=400u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot, 12 mv at 5 ma, stacks the sink off while clamped} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1060 -1080 0 0 {name=l86 lab=cmi}
C {lab_pin.sym} 1100 -1050 0 1 {name=l87 lab=rs}
C {lab_pin.sym} 1100 -1080 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1080 0 0 {name=MRF w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica follower, 1/20 scale} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1110 0 1 {name=l89 lab=rs}
C {lab_pin.sym} 1320 -1080 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 1360 -1050 0 1 {name=l91 lab=rf}
C {lab_pin.sym} 1360 -1080 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1080 0 0 {name=MRS w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink, 1/20 scale} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l93 lab=rf}
C {lab_pin.sym} 280 -1300 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 320 -1270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 320 -1300 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=MFTR w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the foot drop} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1270 0 1 {name=l97 lab=pbias}
C {lab_pin.sym} 540 -1300 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 580 -1330 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 580 -1300 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1300 0 0 {name=MPD w=4u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo bias diode} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1330 0 1 {name=l101 lab=pbias}
C {lab_pin.sym} 800 -1300 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 840 -1270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 840 -1300 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1300 0 0 {name=MNP w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {servo bias branch} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1270 0 1 {name=l105 lab=s1}
C {lab_pin.sym} 1060 -1300 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 1100 -1330 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1100 -1300 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1300 0 0 {name=M1T w=4u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo first stage tail} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1270 0 1 {name=l109 lab=d1a}
C {lab_pin.sym} 1320 -1300 0 0 {name=l110 lab=rs}
C {lab_pin.sym} 1360 -1330 0 1 {name=l111 lab=s1}
C {lab_pin.sym} 1360 -1300 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1300 0 0 {name=M1A w=8u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo pair, replica side} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1490 0 1 {name=l113 lab=o1}
C {lab_pin.sym} 280 -1520 0 0 {name=l114 lab=vifcm}
C {lab_pin.sym} 320 -1550 0 1 {name=l115 lab=s1}
C {lab_pin.sym} 320 -1520 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1520 0 0 {name=M1B w=8u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo pair, reference side} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1550 0 1 {name=l117 lab=d1a}
C {lab_pin.sym} 540 -1520 0 0 {name=l118 lab=d1a}
C {lab_pin.sym} 580 -1490 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 580 -1520 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1520 0 0 {name=M1LA w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {servo mirror} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l121 lab=o1}
C {lab_pin.sym} 800 -1520 0 0 {name=l122 lab=d1a}
C {lab_pin.sym} 840 -1490 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 840 -1520 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=M1LB w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {servo mirror} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1490 0 1 {name=l125 lab=cmo}
C {lab_pin.sym} 1060 -1520 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 1100 -1550 0 1 {name=l127 lab=hs}
C {lab_pin.sym} 1100 -1520 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1520 0 0 {name=M2P w=32u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo second stage, reaches near vdd} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1490 0 1 {name=l129 lab=hs}
C {lab_pin.sym} 1320 -1520 0 0 {name=l130 lab=bias_b}
C {lab_pin.sym} 1360 -1550 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1360 -1520 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1520 0 0 {name=M2S w=16u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the second stage in power-down} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1770 0 1 {name=l133 lab=cmo}
C {lab_pin.sym} 280 -1740 0 0 {name=l134 lab=ib}
C {lab_pin.sym} 320 -1710 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 -1740 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1740 0 0 {name=M2N w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {servo second stage load} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1770 0 1 {name=l137 lab=o1}
C {lab_pin.sym} 560 -1710 0 1 {name=l138 lab=cmo}
C {sg13g2_pr/cap_cmim.sym} 560 -1740 0 0 {name=CM w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
T {servo miller compensation} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1770 0 1 {name=l139 lab=ifp}
C {lab_pin.sym} 820 -1710 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -1740 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
T {pin wiring} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1770 0 1 {name=l141 lab=ifn}
C {lab_pin.sym} 1080 -1710 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 -1740 0 0 {name=CW2 C=30f model=cparasitic spiceprefix=X}
T {pin wiring} 1110 -1700 0 0 0.15 0.15 {}
