v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 40 -40 0 0 {name=p1 lab=por}
C {iopin.sym} 40 -70 0 0 {name=p2 lab=vdd}
C {iopin.sym} 40 -100 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 300 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -170 0 1 {name=l2 lab=x}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RD1 body=vss w=0.5u l=7511.9u b=0 m=1 model=rhigh spiceprefix=X}
T {divider, 30 mohm in all at typ} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -230 0 1 {name=l3 lab=x}
C {lab_pin.sym} 560 -170 0 1 {name=l4 lab=h}
C {sg13g2_pr/rhigh.sym} 560 -200 0 0 {name=RD2 body=vss w=0.5u l=3322u b=0 m=1 model=rhigh spiceprefix=X}
T {x at 0.307 of vdd in reset} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l5 lab=h}
C {lab_pin.sym} 820 -170 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rhigh.sym} 820 -200 0 0 {name=RD3 body=vss w=0.5u l=166.1u b=0 m=1 model=rhigh spiceprefix=X}
T {hysteresis, 29 to 38 mv} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l7 lab=h}
C {lab_pin.sym} 1060 -200 0 0 {name=l8 lab=por}
C {lab_pin.sym} 1100 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MH1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts rd3 while por is high} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1340 -170 0 1 {name=l12 lab=x}
C {sg13g2_pr/cap_cmim.sym} 1340 -200 0 0 {name=CX w=14.5u l=14.5u m=1 model=cap_cmim spiceprefix=X}
T {carries x along a fast ramp} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -470 0 1 {name=l13 lab=b}
C {lab_pin.sym} 260 -420 0 0 {name=l14 lab=b}
C {lab_pin.sym} 320 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 350 -370 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 370 -420 0 1 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 300 -420 0 0 {name=Q1 model=npn13G2_5t spiceprefix=X Nx=8}
T {vbe sets the release level. thermal node on vss, because the 4-terminal model stalls at a few na through its self-heating node} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -450 0 1 {name=l18 lab=b}
C {lab_pin.sym} 560 -390 0 1 {name=l19 lab=d}
C {sg13g2_pr/rhigh.sym} 560 -420 0 0 {name=R2 body=vss w=0.5u l=4000u b=0 m=1 model=rhigh spiceprefix=X}
T {loop current (vbe less vgs of nd)/r2, 13 to 37 na, the most at -40 c, so the cold corners keep their speed} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l20 lab=d}
C {lab_pin.sym} 800 -420 0 0 {name=l21 lab=d}
C {lab_pin.sym} 840 -390 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 840 -420 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=ND w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop diode} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l24 lab=g}
C {lab_pin.sym} 1060 -420 0 0 {name=l25 lab=d}
C {lab_pin.sym} 1100 -390 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1100 -420 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=NF w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop mirror} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1320 -420 0 0 {name=l29 lab=g}
C {lab_pin.sym} 1360 -390 0 1 {name=l30 lab=g}
C {lab_pin.sym} 1360 -420 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=PD w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -670 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 280 -640 0 0 {name=l33 lab=g}
C {lab_pin.sym} 320 -610 0 1 {name=l34 lab=b}
C {lab_pin.sym} 320 -640 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=PF w=1u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {twice the loop current into b, half of it through r2} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -670 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 560 -610 0 1 {name=l37 lab=b}
C {sg13g2_pr/cap_cmim.sym} 560 -640 0 0 {name=CB w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {starts the loop on a ramp} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -670 0 1 {name=l38 lab=b}
C {lab_pin.sym} 820 -610 0 1 {name=l39 lab=d}
C {sg13g2_pr/cap_cmim.sym} 820 -640 0 0 {name=CR2 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
T {start-up} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -670 0 1 {name=l40 lab=g}
C {lab_pin.sym} 1080 -610 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -640 0 0 {name=CG w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
T {holds g low on a ramp, so pd and pf conduct} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -670 0 1 {name=l42 lab=b}
C {lab_pin.sym} 1320 -640 0 0 {name=l43 lab=l1}
C {lab_pin.sym} 1360 -610 0 1 {name=l44 lab=l1}
C {lab_pin.sym} 1360 -640 0 1 {name=l45 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -640 0 0 {name=ML0 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder of four equal diodes, each on its own well, puts r at a quarter of vbe} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -890 0 1 {name=l46 lab=b}
C {lab_pin.sym} 300 -830 0 1 {name=l47 lab=l1}
C {sg13g2_pr/cap_cmim.sym} 300 -860 0 0 {name=CL0 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {keeps the ladder's taps in step on a ramp} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l48 lab=l1}
C {lab_pin.sym} 540 -860 0 0 {name=l49 lab=l2}
C {lab_pin.sym} 580 -830 0 1 {name=l50 lab=l2}
C {lab_pin.sym} 580 -860 0 1 {name=l51 lab=l1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -860 0 0 {name=ML1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -890 0 1 {name=l52 lab=l1}
C {lab_pin.sym} 820 -830 0 1 {name=l53 lab=l2}
C {sg13g2_pr/cap_cmim.sym} 820 -860 0 0 {name=CL1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {ladder} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l54 lab=l2}
C {lab_pin.sym} 1060 -860 0 0 {name=l55 lab=r}
C {lab_pin.sym} 1100 -830 0 1 {name=l56 lab=r}
C {lab_pin.sym} 1100 -860 0 1 {name=l57 lab=l2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -860 0 0 {name=ML2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -890 0 1 {name=l58 lab=l2}
C {lab_pin.sym} 1340 -830 0 1 {name=l59 lab=r}
C {sg13g2_pr/cap_cmim.sym} 1340 -860 0 0 {name=CL2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {ladder} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1110 0 1 {name=l60 lab=r}
C {lab_pin.sym} 280 -1080 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 320 -1050 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 320 -1080 0 1 {name=l63 lab=r}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1080 0 0 {name=ML3 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1110 0 1 {name=l64 lab=r}
C {lab_pin.sym} 560 -1050 0 1 {name=l65 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -1080 0 0 {name=CL3 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {ladder} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1110 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 800 -1080 0 0 {name=l67 lab=g}
C {lab_pin.sym} 840 -1050 0 1 {name=l68 lab=s}
C {lab_pin.sym} 840 -1080 0 1 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1080 0 0 {name=MT w=1u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {tail, twice the loop current} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1110 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1080 -1050 0 1 {name=l71 lab=s}
C {sg13g2_pr/cap_cmim.sym} 1080 -1080 0 0 {name=CS w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {tail follows a fast ramp} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1110 0 1 {name=l72 lab=s}
C {lab_pin.sym} 1320 -1080 0 0 {name=l73 lab=x}
C {lab_pin.sym} 1360 -1050 0 1 {name=l74 lab=d1}
C {lab_pin.sym} 1360 -1080 0 1 {name=l75 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1080 0 0 {name=MA1 w=1u l=0.5u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
T {x side 100 times wider. its n ut ln 100 on top of r rises with temperature as vbe falls} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l76 lab=s}
C {lab_pin.sym} 280 -1300 0 0 {name=l77 lab=r}
C {lab_pin.sym} 320 -1270 0 1 {name=l78 lab=d2}
C {lab_pin.sym} 320 -1300 0 1 {name=l79 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=MA2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r side} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1330 0 1 {name=l80 lab=d1}
C {lab_pin.sym} 540 -1300 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 580 -1270 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 -1300 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1300 0 0 {name=MN1 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1330 0 1 {name=l84 lab=p}
C {lab_pin.sym} 800 -1300 0 0 {name=l85 lab=d1}
C {lab_pin.sym} 840 -1270 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 840 -1300 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1300 0 0 {name=MN3 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1330 0 1 {name=l88 lab=d2}
C {lab_pin.sym} 1060 -1300 0 0 {name=l89 lab=d2}
C {lab_pin.sym} 1100 -1270 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1100 -1300 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1300 0 0 {name=MN2 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1330 0 1 {name=l92 lab=q3}
C {lab_pin.sym} 1320 -1300 0 0 {name=l93 lab=d2}
C {lab_pin.sym} 1360 -1270 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1360 -1300 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1300 0 0 {name=MN4 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1550 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 280 -1520 0 0 {name=l97 lab=q3}
C {lab_pin.sym} 320 -1490 0 1 {name=l98 lab=q3}
C {lab_pin.sym} 320 -1520 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1520 0 0 {name=MQ3 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load mirror} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1550 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 540 -1520 0 0 {name=l101 lab=q3}
C {lab_pin.sym} 580 -1490 0 1 {name=l102 lab=p}
C {lab_pin.sym} 580 -1520 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1520 0 0 {name=MQ4 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p rises once x passes the level} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l104 lab=p}
C {lab_pin.sym} 800 -1520 0 0 {name=l105 lab=p}
C {lab_pin.sym} 840 -1490 0 1 {name=l106 lab=nc1}
C {lab_pin.sym} 840 -1520 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=NC0 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps p} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1550 0 1 {name=l108 lab=nc1}
C {lab_pin.sym} 1060 -1520 0 0 {name=l109 lab=p}
C {lab_pin.sym} 1100 -1490 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1100 -1520 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1520 0 0 {name=NC1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps p} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1550 0 1 {name=l112 lab=o}
C {lab_pin.sym} 1320 -1520 0 0 {name=l113 lab=p}
C {lab_pin.sym} 1360 -1490 0 1 {name=l114 lab=ns1}
C {lab_pin.sym} 1360 -1520 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1520 0 0 {name=NS0 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls o low, copy of the clamp} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1770 0 1 {name=l116 lab=ns1}
C {lab_pin.sym} 280 -1740 0 0 {name=l117 lab=p}
C {lab_pin.sym} 320 -1710 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 320 -1740 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1740 0 0 {name=NS1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls o low} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1770 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 540 -1740 0 0 {name=l121 lab=g}
C {lab_pin.sym} 580 -1710 0 1 {name=l122 lab=o}
C {lab_pin.sym} 580 -1740 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1740 0 0 {name=PS w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds o high below the level, from the loop} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1770 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 800 -1740 0 0 {name=l125 lab=hv}
C {lab_pin.sym} 840 -1710 0 1 {name=l126 lab=hv}
C {lab_pin.sym} 840 -1740 0 1 {name=l127 lab=hv}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1740 0 0 {name=MHV w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hv keeps the supply's peak} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1770 0 1 {name=l128 lab=hv}
C {lab_pin.sym} 1060 -1740 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1100 -1710 0 1 {name=l130 lab=o}
C {lab_pin.sym} 1100 -1740 0 1 {name=l131 lab=hv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1740 0 0 {name=MX w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls o high once vdd falls a threshold under hv} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1770 0 1 {name=l132 lab=hv}
C {lab_pin.sym} 1340 -1710 0 1 {name=l133 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -1740 0 0 {name=CHV w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {holds hv through a 10 us dip} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1990 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 280 -1960 0 0 {name=l135 lab=o}
C {lab_pin.sym} 320 -1930 0 1 {name=l136 lab=ob}
C {lab_pin.sym} 320 -1960 0 1 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1960 0 0 {name=MI1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak against mi20 and mi21, so o at half a low supply still reads as reset. at equal strength ff 125 c released for 100 ns at 0.55 v on a 1 us ramp} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1990 0 1 {name=l138 lab=ob}
C {lab_pin.sym} 540 -1960 0 0 {name=l139 lab=o}
C {lab_pin.sym} 580 -1930 0 1 {name=l140 lab=oi}
C {lab_pin.sym} 580 -1960 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1960 0 0 {name=MI20 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down, see mi1} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1990 0 1 {name=l142 lab=oi}
C {lab_pin.sym} 800 -1960 0 0 {name=l143 lab=o}
C {lab_pin.sym} 840 -1930 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 840 -1960 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1960 0 0 {name=MI21 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1990 0 1 {name=l146 lab=ob}
C {lab_pin.sym} 1080 -1930 0 1 {name=l147 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -1960 0 0 {name=CI w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
T {softens ob's edge. without it the slow fall at fast_cold stopped the solver as ob switched} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1990 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1320 -1960 0 0 {name=l149 lab=ob}
C {lab_pin.sym} 1360 -1930 0 1 {name=l150 lab=pb}
C {lab_pin.sym} 1360 -1960 0 1 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1960 0 0 {name=MI3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2210 0 1 {name=l152 lab=pb}
C {lab_pin.sym} 280 -2180 0 0 {name=l153 lab=ob}
C {lab_pin.sym} 320 -2150 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 320 -2180 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2180 0 0 {name=MI4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -2210 0 1 {name=l156 lab=pb}
C {lab_pin.sym} 560 -2150 0 1 {name=l157 lab=c}
C {sg13g2_pr/rhigh.sym} 560 -2180 0 0 {name=RDL body=vss w=0.5u l=400u b=0 m=1 model=rhigh spiceprefix=X}
T {release delay, 0.3 to 0.9 us after a 1 us ramp} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -2210 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 820 -2150 0 1 {name=l159 lab=c}
C {sg13g2_pr/cap_cmim.sym} 820 -2180 0 0 {name=CC w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
T {to vdd, so c starts high on a ramp} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2210 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1060 -2180 0 0 {name=l161 lab=c}
C {lab_pin.sym} 1100 -2150 0 1 {name=l162 lab=cb}
C {lab_pin.sym} 1100 -2180 0 1 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2180 0 0 {name=MJ1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2210 0 1 {name=l164 lab=cb}
C {lab_pin.sym} 1320 -2180 0 0 {name=l165 lab=c}
C {lab_pin.sym} 1360 -2150 0 1 {name=l166 lab=cj}
C {lab_pin.sym} 1360 -2180 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2180 0 0 {name=MJ20 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down, cb stays low until c has fallen far} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2430 0 1 {name=l168 lab=cj}
C {lab_pin.sym} 280 -2400 0 0 {name=l169 lab=c}
C {lab_pin.sym} 320 -2370 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 320 -2400 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2400 0 0 {name=MJ21 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2430 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 540 -2400 0 0 {name=l173 lab=cb}
C {lab_pin.sym} 580 -2370 0 1 {name=l174 lab=por}
C {lab_pin.sym} 580 -2400 0 1 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2400 0 0 {name=MO1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output} 590 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2430 0 1 {name=l176 lab=por}
C {lab_pin.sym} 800 -2400 0 0 {name=l177 lab=cb}
C {lab_pin.sym} 840 -2370 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 840 -2400 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2400 0 0 {name=MO2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -2430 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1080 -2370 0 1 {name=l181 lab=por}
C {sg13g2_pr/cap_cmim.sym} 1080 -2400 0 0 {name=CO1 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
T {por follows a ramp before mo1 can} 1110 -2360 0 0 0.15 0.15 {}
