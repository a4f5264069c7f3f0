v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -40 0 0 {name=p1 lab=sp}
C {iopin.sym} 40 -70 0 0 {name=p2 lab=sn}
C {iopin.sym} 40 -100 0 0 {name=p3 lab=fbp}
C {iopin.sym} 40 -130 0 0 {name=p4 lab=fbn}
C {opin.sym} 40 -160 0 0 {name=p5 lab=tp}
C {opin.sym} 40 -190 0 0 {name=p6 lab=tn}
C {opin.sym} 40 -220 0 0 {name=p7 lab=cmo}
C {ipin.sym} 40 -250 0 0 {name=p8 lab=cmi}
C {ipin.sym} 40 -280 0 0 {name=p9 lab=vcm}
C {iopin.sym} 40 -310 0 0 {name=p10 lab=ib}
C {iopin.sym} 40 -340 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -370 0 0 {name=p12 lab=vss}
C {lab_pin.sym} 320 -170 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPD w=16u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference diode, 100 ua} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -170 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 580 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MP1T w=192u l=0.26u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 tail, 1.2 ma} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -170 0 1 {name=l9 lab=d1a}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=sp}
C {lab_pin.sym} 840 -230 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=M1A w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, moderate inversion} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -170 0 1 {name=l13 lab=d1b}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 1100 -230 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=M1B w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, moderate inversion} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -230 0 1 {name=l17 lab=d1a}
C {lab_pin.sym} 1340 -170 0 1 {name=l18 lab=vcm}
C {sg13g2_pr/rppd.sym} 1340 -200 0 0 {name=R1A body=vss w=1u l=5.5u b=0 m=1 model=rppd spiceprefix=X}
T {stage 1 load to vcm, output cm tracks vcm} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -450 0 1 {name=l19 lab=d1a}
C {lab_pin.sym} 280 -420 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 320 -390 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MB1A w=55u l=0.5u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes 0.55 ma, 50 ua left for the load} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -450 0 1 {name=l23 lab=d1b}
C {lab_pin.sym} 560 -390 0 1 {name=l24 lab=vcm}
C {sg13g2_pr/rppd.sym} 560 -420 0 0 {name=R1B body=vss w=1u l=5.5u b=0 m=1 model=rppd spiceprefix=X}
T {stage 1 load to vcm, output cm tracks vcm} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l25 lab=d1b}
C {lab_pin.sym} 800 -420 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 840 -390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 840 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MB1B w=55u l=0.5u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes 0.55 ma, 50 ua left for the load} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -390 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 1060 -420 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1100 -450 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1100 -420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -420 0 0 {name=MP2T w=480u l=0.26u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2 tail, 3 ma} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -390 0 1 {name=l33 lab=tn}
C {lab_pin.sym} 1320 -420 0 0 {name=l34 lab=d1a}
C {lab_pin.sym} 1360 -450 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 1360 -420 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=M2A w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pair, drives rf and the if stage} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -610 0 1 {name=l37 lab=tp}
C {lab_pin.sym} 280 -640 0 0 {name=l38 lab=d1b}
C {lab_pin.sym} 320 -670 0 1 {name=l39 lab=s2}
C {lab_pin.sym} 320 -640 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=M2B w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pair, drives rf and the if stage} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l41 lab=tn}
C {lab_pin.sym} 540 -640 0 0 {name=l42 lab=cmi}
C {lab_pin.sym} 580 -610 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 -640 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=M2LA w=24u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output load under cmfb control} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -670 0 1 {name=l45 lab=tp}
C {lab_pin.sym} 800 -640 0 0 {name=l46 lab=cmi}
C {lab_pin.sym} 840 -610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 840 -640 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -640 0 0 {name=M2LB w=24u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output load under cmfb control} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -670 0 1 {name=l49 lab=fbp}
C {lab_pin.sym} 1080 -610 0 1 {name=l50 lab=sp}
C {sg13g2_pr/rsil.sym} 1080 -640 0 0 {name=RFA body=vss w=2u l=204u b=0 m=1 model=rsil spiceprefix=X}
T {rf near 1.7 ron} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -670 0 1 {name=l51 lab=fbn}
C {lab_pin.sym} 1340 -610 0 1 {name=l52 lab=sn}
C {sg13g2_pr/rsil.sym} 1340 -640 0 0 {name=RFB body=vss w=2u l=204u b=0 m=1 model=rsil spiceprefix=X}
T {rf near 1.7 ron} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -890 0 1 {name=l53 lab=fbp}
C {lab_pin.sym} 300 -830 0 1 {name=l54 lab=sp}
C {sg13g2_pr/cap_cmim.sym} 300 -860 0 0 {name=CFA w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {feedback zero, phase lead at the crossover} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -890 0 1 {name=l55 lab=fbn}
C {lab_pin.sym} 560 -830 0 1 {name=l56 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 560 -860 0 0 {name=CFB w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {feedback zero, phase lead at the crossover} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -890 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 820 -830 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 -860 0 0 {name=CIA w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
T {shunts lo and rf feedthrough at sp} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -890 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 1080 -830 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -860 0 0 {name=CIB w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
T {shunts lo and rf feedthrough at sn} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -890 0 1 {name=l61 lab=tp}
C {lab_pin.sym} 1340 -830 0 1 {name=l62 lab=x}
C {sg13g2_pr/rsil.sym} 1340 -860 0 0 {name=RCA body=vss w=2u l=1224u b=0 m=1 model=rsil spiceprefix=X}
T {cm sense, 6 rf} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1110 0 1 {name=l63 lab=tn}
C {lab_pin.sym} 300 -1050 0 1 {name=l64 lab=x}
C {sg13g2_pr/rsil.sym} 300 -1080 0 0 {name=RCB body=vss w=2u l=1224u b=0 m=1 model=rsil spiceprefix=X}
T {cm sense, 6 rf} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1050 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 540 -1080 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 580 -1110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 580 -1080 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1080 0 0 {name=MPB w=16u l=0.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sink reference branch, 100 ua} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1110 0 1 {name=l69 lab=nb}
C {lab_pin.sym} 800 -1080 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 840 -1050 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 840 -1080 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1080 0 0 {name=MND w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink reference diode} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l73 lab=x}
C {lab_pin.sym} 1060 -1080 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 1100 -1050 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1100 -1080 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1080 0 0 {name=MOFF w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sink, one unit} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1110 0 1 {name=l77 lab=sp}
C {lab_pin.sym} 1320 -1080 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1360 -1050 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1360 -1080 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1080 0 0 {name=MSP w=30u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rf dc sink, three units} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 280 -1300 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 320 -1270 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 -1300 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=MSN w=30u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rf dc sink, three units} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1270 0 1 {name=l85 lab=s3}
C {lab_pin.sym} 540 -1300 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 580 -1330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 -1300 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1300 0 0 {name=MP3T w=4u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cmfb amplifier tail, 25 ua, low gm for the cm pole} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1270 0 1 {name=l89 lab=d3a}
C {lab_pin.sym} 800 -1300 0 0 {name=l90 lab=x}
C {lab_pin.sym} 840 -1330 0 1 {name=l91 lab=s3}
C {lab_pin.sym} 840 -1300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1300 0 0 {name=M3A w=8u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cmfb pair, sense side} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1270 0 1 {name=l93 lab=cmo}
C {lab_pin.sym} 1060 -1300 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 1100 -1330 0 1 {name=l95 lab=s3}
C {lab_pin.sym} 1100 -1300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1300 0 0 {name=M3B w=8u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cmfb pair, reference side} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1330 0 1 {name=l97 lab=d3a}
C {lab_pin.sym} 1320 -1300 0 0 {name=l98 lab=d3a}
C {lab_pin.sym} 1360 -1270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1360 -1300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1300 0 0 {name=M3LA w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb mirror} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1550 0 1 {name=l101 lab=cmo}
C {lab_pin.sym} 280 -1520 0 0 {name=l102 lab=d3a}
C {lab_pin.sym} 320 -1490 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 -1520 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1520 0 0 {name=M3LB w=2u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfb mirror} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1550 0 1 {name=l105 lab=cmo}
C {lab_pin.sym} 560 -1490 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -1520 0 0 {name=CC w=28.27u l=28.27u m=2 model=cap_cmim spiceprefix=X}
T {cmfb dominant pole, two mim plates of 30 um at most} 590 -1480 0 0 0.15 0.15 {}
