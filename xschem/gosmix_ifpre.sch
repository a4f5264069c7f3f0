v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=bias_en}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=clamp_en}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=ppd}
C {opin.sym} 40 -130 0 0 {name=p4 lab=bias_b}
C {opin.sym} 40 -160 0 0 {name=p5 lab=pw}
C {opin.sym} 40 -190 0 0 {name=p6 lab=pwb}
C {opin.sym} 40 -220 0 0 {name=p7 lab=pwd}
C {opin.sym} 40 -250 0 0 {name=p8 lab=cs}
C {opin.sym} 40 -280 0 0 {name=p9 lab=pwb2}
C {opin.sym} 40 -310 0 0 {name=p10 lab=ce}
C {iopin.sym} 40 -340 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -370 0 0 {name=p12 lab=vss}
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
C {lab_pin.sym} 1100 -1490 0 1 {name=l33 lab=dw}
C {lab_pin.sym} 1060 -1520 0 0 {name=l34 lab=ppd}
C {lab_pin.sym} 1100 -1550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 -1520 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1520 0 0 {name=MW1 w=4u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {12 ua from the precharge mirror, ends the window} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1550 0 1 {name=l37 lab=dw}
C {lab_pin.sym} 1320 -1520 0 0 {name=l38 lab=bias_b}
C {lab_pin.sym} 1360 -1490 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1360 -1520 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1520 0 0 {name=MW2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window reset in power-down} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1770 0 1 {name=l41 lab=dw}
C {lab_pin.sym} 300 -1710 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -1740 0 0 {name=CW w=21u l=21u m=1 model=cap_cmim spiceprefix=X}
T {window delay, near 70 ns, past the settling of the if amplifier} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1770 0 1 {name=l43 lab=dwb}
C {lab_pin.sym} 540 -1740 0 0 {name=l44 lab=dw}
C {lab_pin.sym} 580 -1710 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 580 -1740 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1740 0 0 {name=MW3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window inverter} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1710 0 1 {name=l47 lab=dwb}
C {lab_pin.sym} 800 -1740 0 0 {name=l48 lab=dw}
C {lab_pin.sym} 840 -1770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 840 -1740 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1740 0 0 {name=MW4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window inverter} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1770 0 1 {name=l51 lab=pwb}
C {lab_pin.sym} 1060 -1740 0 0 {name=l52 lab=bias_en}
C {lab_pin.sym} 1100 -1710 0 1 {name=l53 lab=w5x}
C {lab_pin.sym} 1100 -1740 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1740 0 0 {name=MW5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window nand} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1770 0 1 {name=l55 lab=w5x}
C {lab_pin.sym} 1320 -1740 0 0 {name=l56 lab=dwb}
C {lab_pin.sym} 1360 -1710 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1360 -1740 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1740 0 0 {name=MW6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window nand} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1930 0 1 {name=l59 lab=pwb}
C {lab_pin.sym} 280 -1960 0 0 {name=l60 lab=bias_en}
C {lab_pin.sym} 320 -1990 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 -1960 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1960 0 0 {name=MW7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window nand} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1930 0 1 {name=l63 lab=pwb}
C {lab_pin.sym} 540 -1960 0 0 {name=l64 lab=dwb}
C {lab_pin.sym} 580 -1990 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 -1960 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1960 0 0 {name=MW8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window nand} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1990 0 1 {name=l67 lab=pw}
C {lab_pin.sym} 800 -1960 0 0 {name=l68 lab=pwb}
C {lab_pin.sym} 840 -1930 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 840 -1960 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1960 0 0 {name=MW9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window inverter} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1930 0 1 {name=l71 lab=pw}
C {lab_pin.sym} 1060 -1960 0 0 {name=l72 lab=pwb}
C {lab_pin.sym} 1100 -1990 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1100 -1960 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1960 0 0 {name=MW10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {window inverter} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -4630 0 1 {name=l75 lab=pwn}
C {lab_pin.sym} 1060 -4600 0 0 {name=l76 lab=pwb}
C {lab_pin.sym} 1100 -4570 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1100 -4600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -4600 0 0 {name=MWD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch delay, so mod opens before the precharge switches} 1110 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -4570 0 1 {name=l79 lab=pwn}
C {lab_pin.sym} 1320 -4600 0 0 {name=l80 lab=pwb}
C {lab_pin.sym} 1360 -4630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1360 -4600 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -4600 0 0 {name=MWD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch delay} 1370 -4560 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -4850 0 1 {name=l83 lab=pwd}
C {lab_pin.sym} 280 -4820 0 0 {name=l84 lab=pwn}
C {lab_pin.sym} 320 -4790 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 320 -4820 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -4820 0 0 {name=MWD3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge switch driver} 330 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -4790 0 1 {name=l87 lab=pwd}
C {lab_pin.sym} 540 -4820 0 0 {name=l88 lab=pwn}
C {lab_pin.sym} 580 -4850 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 -4820 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -4820 0 0 {name=MWD4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge switch driver, strong so both switches open on a sharp edge} 590 -4780 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2430 0 1 {name=l91 lab=csb}
C {lab_pin.sym} 800 -2400 0 0 {name=l92 lab=pwb}
C {lab_pin.sym} 840 -2370 0 1 {name=l93 lab=s2x}
C {lab_pin.sym} 840 -2400 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2400 0 0 {name=MS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp follower on after the precharge window, in every state with the bias on} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2430 0 1 {name=l95 lab=s2x}
C {lab_pin.sym} 1060 -2400 0 0 {name=l96 lab=bias_en}
C {lab_pin.sym} 1100 -2370 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1100 -2400 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2400 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive after the window, nand} 1110 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2590 0 1 {name=l99 lab=csb}
C {lab_pin.sym} 280 -2620 0 0 {name=l100 lab=pwb}
C {lab_pin.sym} 320 -2650 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 320 -2620 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2620 0 0 {name=MS5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive after the window, nand} 330 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2590 0 1 {name=l103 lab=csb}
C {lab_pin.sym} 540 -2620 0 0 {name=l104 lab=bias_en}
C {lab_pin.sym} 580 -2650 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 580 -2620 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2620 0 0 {name=MS6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive after the window, nand} 590 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2650 0 1 {name=l107 lab=cs}
C {lab_pin.sym} 800 -2620 0 0 {name=l108 lab=csb}
C {lab_pin.sym} 840 -2590 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 840 -2620 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2620 0 0 {name=MS7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp drive inverter} 850 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2590 0 1 {name=l111 lab=cs}
C {lab_pin.sym} 1060 -2620 0 0 {name=l112 lab=csb}
C {lab_pin.sym} 1100 -2650 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1100 -2620 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2620 0 0 {name=MS8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp drive inverter} 1110 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2650 0 1 {name=l115 lab=pwb2}
C {lab_pin.sym} 1320 -2620 0 0 {name=l116 lab=cs}
C {lab_pin.sym} 1360 -2590 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1360 -2620 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2620 0 0 {name=MS9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {header drive} 1370 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2810 0 1 {name=l119 lab=pwb2}
C {lab_pin.sym} 280 -2840 0 0 {name=l120 lab=cs}
C {lab_pin.sym} 320 -2870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 320 -2840 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2840 0 0 {name=MS10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header drive} 330 -2800 0 0 0.15 0.15 {}
