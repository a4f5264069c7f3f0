v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=inn}
C {opin.sym} 40 -100 0 0 {name=p3 lab=outp}
C {opin.sym} 40 -130 0 0 {name=p4 lab=outn}
C {ipin.sym} 40 -160 0 0 {name=p5 lab=ib}
C {iopin.sym} 40 -190 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MND w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {constant-gm reference diode, 100 ua} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -230 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 580 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MNB w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input bias branch, 100 ua} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -170 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 840 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=MPB w=8u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input bias mirror} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -170 0 1 {name=l13 lab=vbi}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1100 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MPR w=8u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input bias source} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l17 lab=vbi}
C {lab_pin.sym} 1320 -200 0 0 {name=l18 lab=vbi}
C {lab_pin.sym} 1360 -170 0 1 {name=l19 lab=vr}
C {lab_pin.sym} 1360 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=MR w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair replica at the pair's current density} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -450 0 1 {name=l21 lab=vr}
C {lab_pin.sym} 300 -390 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -420 0 0 {name=RR body=vss w=1u l=7u b=0 m=1 model=rppd spiceprefix=X}
T {tail headroom near 0.2 v} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -450 0 1 {name=l23 lab=vbi}
C {lab_pin.sym} 560 -390 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -420 0 0 {name=CB w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {input bias decoupling} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -450 0 1 {name=l25 lab=inp}
C {lab_pin.sym} 820 -390 0 1 {name=l26 lab=ga}
C {sg13g2_pr/cap_cmim.sym} 820 -420 0 0 {name=CAP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {input coupling, 1 pf} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -450 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 1080 -390 0 1 {name=l28 lab=gan}
C {sg13g2_pr/cap_cmim.sym} 1080 -420 0 0 {name=CAN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {input coupling, 1 pf} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -450 0 1 {name=l29 lab=ga}
C {lab_pin.sym} 1340 -390 0 1 {name=l30 lab=vbi}
C {sg13g2_pr/rhigh.sym} 1340 -420 0 0 {name=RAP body=vss w=0.5u l=20u b=0 m=1 model=rhigh spiceprefix=X}
T {coupling bias, 50 kohm} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -670 0 1 {name=l31 lab=gan}
C {lab_pin.sym} 300 -610 0 1 {name=l32 lab=vbi}
C {sg13g2_pr/rhigh.sym} 300 -640 0 0 {name=RAN body=vss w=0.5u l=20u b=0 m=1 model=rhigh spiceprefix=X}
T {coupling bias, 50 kohm} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l33 lab=sap}
C {lab_pin.sym} 540 -640 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 580 -610 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 -640 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=MATP w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage a tail half, 0.5 ma} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -670 0 1 {name=l37 lab=san}
C {lab_pin.sym} 800 -640 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 840 -610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 840 -640 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -640 0 0 {name=MATN w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage a tail half, 0.5 ma} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -670 0 1 {name=l41 lab=sap}
C {lab_pin.sym} 1080 -610 0 1 {name=l42 lab=san}
C {sg13g2_pr/rppd.sym} 1080 -640 0 0 {name=RAD body=vss w=2u l=2u b=0 m=1 model=rppd spiceprefix=X}
T {degeneration for linearity} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -670 0 1 {name=l43 lab=dan}
C {lab_pin.sym} 1320 -640 0 0 {name=l44 lab=ga}
C {lab_pin.sym} 1360 -610 0 1 {name=l45 lab=sap}
C {lab_pin.sym} 1360 -640 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -640 0 0 {name=MAP w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage a pair} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l47 lab=dap}
C {lab_pin.sym} 280 -860 0 0 {name=l48 lab=gan}
C {lab_pin.sym} 320 -830 0 1 {name=l49 lab=san}
C {lab_pin.sym} 320 -860 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=MAN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage a pair} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -890 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 560 -830 0 1 {name=l52 lab=dap}
C {sg13g2_pr/rppd.sym} 560 -860 0 0 {name=RAL1 body=vss w=2u l=4.1u b=0 m=1 model=rppd spiceprefix=X}
T {stage a load, sets the conversion gain} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -890 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 -830 0 1 {name=l54 lab=dan}
C {sg13g2_pr/rppd.sym} 820 -860 0 0 {name=RAL2 body=vss w=2u l=4.1u b=0 m=1 model=rppd spiceprefix=X}
T {stage a load, sets the conversion gain} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -890 0 1 {name=l55 lab=dap}
C {lab_pin.sym} 1080 -830 0 1 {name=l56 lab=gb}
C {sg13g2_pr/cap_cmim.sym} 1080 -860 0 0 {name=CBP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {interstage coupling, 1 pf} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -890 0 1 {name=l57 lab=dan}
C {lab_pin.sym} 1340 -830 0 1 {name=l58 lab=gbn}
C {sg13g2_pr/cap_cmim.sym} 1340 -860 0 0 {name=CBN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {interstage coupling, 1 pf} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1110 0 1 {name=l59 lab=gb}
C {lab_pin.sym} 300 -1050 0 1 {name=l60 lab=vbi}
C {sg13g2_pr/rhigh.sym} 300 -1080 0 0 {name=RBP body=vss w=0.5u l=20u b=0 m=1 model=rhigh spiceprefix=X}
T {coupling bias, 50 kohm} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1110 0 1 {name=l61 lab=gbn}
C {lab_pin.sym} 560 -1050 0 1 {name=l62 lab=vbi}
C {sg13g2_pr/rhigh.sym} 560 -1080 0 0 {name=RBN body=vss w=0.5u l=20u b=0 m=1 model=rhigh spiceprefix=X}
T {coupling bias, 50 kohm} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1110 0 1 {name=l63 lab=sbp}
C {lab_pin.sym} 800 -1080 0 0 {name=l64 lab=ib}
C {lab_pin.sym} 840 -1050 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 840 -1080 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1080 0 0 {name=MBTP w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage b tail half, 0.5 ma} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l67 lab=sbn}
C {lab_pin.sym} 1060 -1080 0 0 {name=l68 lab=ib}
C {lab_pin.sym} 1100 -1050 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1100 -1080 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1080 0 0 {name=MBTN w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage b tail half, 0.5 ma} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1110 0 1 {name=l71 lab=sbp}
C {lab_pin.sym} 1340 -1050 0 1 {name=l72 lab=sbn}
C {sg13g2_pr/rppd.sym} 1340 -1080 0 0 {name=RBD body=vss w=2u l=1.4u b=0 m=1 model=rppd spiceprefix=X}
T {degeneration for the output swing} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1330 0 1 {name=l73 lab=sbp}
C {lab_pin.sym} 300 -1270 0 1 {name=l74 lab=sbn}
C {sg13g2_pr/cap_cmim.sym} 300 -1300 0 0 {name=CBD w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
T {zero near 0.55 ghz} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1330 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 540 -1300 0 0 {name=l76 lab=gb}
C {lab_pin.sym} 580 -1270 0 1 {name=l77 lab=sbp}
C {lab_pin.sym} 580 -1300 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1300 0 0 {name=MBP w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage b pair} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1330 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 800 -1300 0 0 {name=l80 lab=gbn}
C {lab_pin.sym} 840 -1270 0 1 {name=l81 lab=sbn}
C {lab_pin.sym} 840 -1300 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1300 0 0 {name=MBN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage b pair} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1080 -1270 0 1 {name=l84 lab=outp}
C {sg13g2_pr/rppd.sym} 1080 -1300 0 0 {name=RBL1 body=vss w=2u l=5.7u b=0 m=1 model=rppd spiceprefix=X}
T {stage b load, 680 ohm in parallel with the follower gate bias} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1340 -1270 0 1 {name=l86 lab=outn}
C {sg13g2_pr/rppd.sym} 1340 -1300 0 0 {name=RBL2 body=vss w=2u l=5.7u b=0 m=1 model=rppd spiceprefix=X}
T {stage b load, 680 ohm in parallel with the follower gate bias} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1550 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 300 -1490 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -1520 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
T {output to follower wiring} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1550 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 560 -1490 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -1520 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
T {output to follower wiring} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1550 0 1 {name=l91 lab=sap}
C {lab_pin.sym} 820 -1490 0 1 {name=l92 lab=san}
C {sg13g2_pr/cap_cmim.sym} 820 -1520 0 0 {name=CAD w=32u l=32u m=1 model=cap_cmim spiceprefix=X}
T {zero near 0.35 ghz holds the band edge at slow and hot, where the tia feedback pole falls to 0.9 ghz} 850 -1480 0 0 0.15 0.15 {}
