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
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RD1 body=vss w=0.5u l=7260u b=0 m=1 model=rhigh spiceprefix=X}
T {divider, 30 mohm in all at typ} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -230 0 1 {name=l3 lab=x}
C {lab_pin.sym} 560 -170 0 1 {name=l4 lab=h}
C {sg13g2_pr/rhigh.sym} 560 -200 0 0 {name=RD2 body=vss w=0.5u l=3574u b=0 m=1 model=rhigh spiceprefix=X}
T {x at 0.330 of vdd in reset} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l5 lab=h}
C {lab_pin.sym} 820 -170 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rhigh.sym} 820 -200 0 0 {name=RD3 body=vss w=0.5u l=180u b=0 m=1 model=rhigh spiceprefix=X}
T {hysteresis, 27 to 35 mv} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l7 lab=h}
C {lab_pin.sym} 1060 -200 0 0 {name=l8 lab=por}
C {lab_pin.sym} 1100 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MH1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts rd3 while por is high, 1 um long to soften the step at release} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1340 -170 0 1 {name=l12 lab=x}
C {sg13g2_pr/cap_cmim.sym} 1340 -200 0 0 {name=CX w=14.5u l=14.5u m=1 model=cap_cmim spiceprefix=X}
T {carries x along a fast ramp} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -390 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 280 -420 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 -450 0 1 {name=l15 lab=b}
C {sg13g2_pr/pnpMPA.sym} 300 -420 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1u l=2u m=1}
T {substrate pnp, its vbe sets the release level. the vbic npn stalled source stepping at 125 c} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -450 0 1 {name=l16 lab=b}
C {lab_pin.sym} 560 -390 0 1 {name=l17 lab=d}
C {sg13g2_pr/rhigh.sym} 560 -420 0 0 {name=R2 body=vss w=0.5u l=4000u b=0 m=1 model=rhigh spiceprefix=X}
T {loop current (vbe less vgs of nd)/r2, 21 to 48 na, the most at -40 c, so the cold corners keep their speed} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l18 lab=d}
C {lab_pin.sym} 800 -420 0 0 {name=l19 lab=d}
C {lab_pin.sym} 840 -390 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 840 -420 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=ND w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop diode} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l22 lab=g}
C {lab_pin.sym} 1060 -420 0 0 {name=l23 lab=d}
C {lab_pin.sym} 1100 -390 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1100 -420 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=NF w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop mirror} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 -420 0 0 {name=l27 lab=g}
C {lab_pin.sym} 1360 -390 0 1 {name=l28 lab=g}
C {lab_pin.sym} 1360 -420 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=PD w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loop mirror} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -670 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 280 -640 0 0 {name=l31 lab=g}
C {lab_pin.sym} 320 -610 0 1 {name=l32 lab=b}
C {lab_pin.sym} 320 -640 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=PF w=1u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {twice the loop current into b, half of it through r2} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -670 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 560 -610 0 1 {name=l35 lab=b}
C {sg13g2_pr/cap_cmim.sym} 560 -640 0 0 {name=CB w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
T {starts the loop on a ramp. at 18 um b lagged a 100 us ramp at slow_cold and por fell at 0.65 v} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -670 0 1 {name=l36 lab=b}
C {lab_pin.sym} 820 -610 0 1 {name=l37 lab=d}
C {sg13g2_pr/cap_cmim.sym} 820 -640 0 0 {name=CR2 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
T {start-up} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -670 0 1 {name=l38 lab=g}
C {lab_pin.sym} 1080 -610 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -640 0 0 {name=CG w=4u l=4u m=1 model=cap_cmim spiceprefix=X}
T {holds g low on a ramp, so pd and pf conduct} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -670 0 1 {name=l40 lab=g}
C {lab_pin.sym} 1320 -640 0 0 {name=l41 lab=su}
C {lab_pin.sym} 1360 -610 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1360 -640 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -640 0 0 {name=MSU w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up, pulls g down while b is low, so the loop has no state without current} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l44 lab=su}
C {lab_pin.sym} 280 -860 0 0 {name=l45 lab=b}
C {lab_pin.sym} 320 -830 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=MSN w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up sense, pulls su low once b is up} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 540 -860 0 0 {name=l49 lab=b}
C {lab_pin.sym} 580 -830 0 1 {name=l50 lab=su0}
C {lab_pin.sym} 580 -860 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -860 0 0 {name=MSP0 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up sense, three long devices in series hold the branch to 0.08 ua at fast_hot} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l52 lab=su0}
C {lab_pin.sym} 800 -860 0 0 {name=l53 lab=b}
C {lab_pin.sym} 840 -830 0 1 {name=l54 lab=su1}
C {lab_pin.sym} 840 -860 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -860 0 0 {name=MSP1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up sense} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l56 lab=su1}
C {lab_pin.sym} 1060 -860 0 0 {name=l57 lab=b}
C {lab_pin.sym} 1100 -830 0 1 {name=l58 lab=su}
C {lab_pin.sym} 1100 -860 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -860 0 0 {name=MSP2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up sense} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -890 0 1 {name=l60 lab=b}
C {lab_pin.sym} 1320 -860 0 0 {name=l61 lab=l1}
C {lab_pin.sym} 1360 -830 0 1 {name=l62 lab=l1}
C {lab_pin.sym} 1360 -860 0 1 {name=l63 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=ML0 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder of four equal diodes, each on its own well, puts r at a quarter of vbe. 4 um wide, because at 1 um its pa currents at -40 c stalled the operating point of mismatch decks} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1110 0 1 {name=l64 lab=b}
C {lab_pin.sym} 300 -1050 0 1 {name=l65 lab=l1}
C {sg13g2_pr/cap_cmim.sym} 300 -1080 0 0 {name=CL0 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {keeps the ladder's taps in step on a ramp} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l66 lab=l1}
C {lab_pin.sym} 540 -1080 0 0 {name=l67 lab=l2}
C {lab_pin.sym} 580 -1050 0 1 {name=l68 lab=l2}
C {lab_pin.sym} 580 -1080 0 1 {name=l69 lab=l1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1080 0 0 {name=ML1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1110 0 1 {name=l70 lab=l1}
C {lab_pin.sym} 820 -1050 0 1 {name=l71 lab=l2}
C {sg13g2_pr/cap_cmim.sym} 820 -1080 0 0 {name=CL1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {ladder} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l72 lab=l2}
C {lab_pin.sym} 1060 -1080 0 0 {name=l73 lab=r}
C {lab_pin.sym} 1100 -1050 0 1 {name=l74 lab=r}
C {lab_pin.sym} 1100 -1080 0 1 {name=l75 lab=l2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1080 0 0 {name=ML2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1110 0 1 {name=l76 lab=l2}
C {lab_pin.sym} 1340 -1050 0 1 {name=l77 lab=r}
C {sg13g2_pr/cap_cmim.sym} 1340 -1080 0 0 {name=CL2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {ladder} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l78 lab=r}
C {lab_pin.sym} 280 -1300 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 -1270 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 320 -1300 0 1 {name=l81 lab=r}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1300 0 0 {name=ML3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1330 0 1 {name=l82 lab=r}
C {lab_pin.sym} 560 -1270 0 1 {name=l83 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -1300 0 0 {name=CL3 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {ladder} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1330 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 800 -1300 0 0 {name=l85 lab=g}
C {lab_pin.sym} 840 -1270 0 1 {name=l86 lab=s}
C {lab_pin.sym} 840 -1300 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1300 0 0 {name=MT w=1u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {tail, twice the loop current} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1330 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1080 -1270 0 1 {name=l89 lab=s}
C {sg13g2_pr/cap_cmim.sym} 1080 -1300 0 0 {name=CS w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {tail follows a fast ramp} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1330 0 1 {name=l90 lab=s}
C {lab_pin.sym} 1320 -1300 0 0 {name=l91 lab=x}
C {lab_pin.sym} 1360 -1270 0 1 {name=l92 lab=d1}
C {lab_pin.sym} 1360 -1300 0 1 {name=l93 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1300 0 0 {name=MA1 w=1u l=0.5u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
T {x side 50 times wider. its n ut ln 50 on top of r rises with temperature as vbe falls} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1550 0 1 {name=l94 lab=s}
C {lab_pin.sym} 280 -1520 0 0 {name=l95 lab=r}
C {lab_pin.sym} 320 -1490 0 1 {name=l96 lab=d2}
C {lab_pin.sym} 320 -1520 0 1 {name=l97 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1520 0 0 {name=MA2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {r side} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1550 0 1 {name=l98 lab=d1}
C {lab_pin.sym} 540 -1520 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 580 -1490 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 580 -1520 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1520 0 0 {name=MN1 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l102 lab=p}
C {lab_pin.sym} 800 -1520 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 840 -1490 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 840 -1520 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=MN3 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1550 0 1 {name=l106 lab=d2}
C {lab_pin.sym} 1060 -1520 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 1100 -1490 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1100 -1520 0 1 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1520 0 0 {name=MN2 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1550 0 1 {name=l110 lab=q3}
C {lab_pin.sym} 1320 -1520 0 0 {name=l111 lab=d2}
C {lab_pin.sym} 1360 -1490 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1360 -1520 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1520 0 0 {name=MN4 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1770 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 280 -1740 0 0 {name=l115 lab=q3}
C {lab_pin.sym} 320 -1710 0 1 {name=l116 lab=q3}
C {lab_pin.sym} 320 -1740 0 1 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1740 0 0 {name=MQ3 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load mirror} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1770 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 540 -1740 0 0 {name=l119 lab=q3}
C {lab_pin.sym} 580 -1710 0 1 {name=l120 lab=p}
C {lab_pin.sym} 580 -1740 0 1 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1740 0 0 {name=MQ4 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p rises once x passes the level} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1770 0 1 {name=l122 lab=p}
C {lab_pin.sym} 800 -1740 0 0 {name=l123 lab=p}
C {lab_pin.sym} 840 -1710 0 1 {name=l124 lab=nc1}
C {lab_pin.sym} 840 -1740 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1740 0 0 {name=NC0 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps p} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1770 0 1 {name=l126 lab=nc1}
C {lab_pin.sym} 1060 -1740 0 0 {name=l127 lab=p}
C {lab_pin.sym} 1100 -1710 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1100 -1740 0 1 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1740 0 0 {name=NC1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps p} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1770 0 1 {name=l130 lab=o}
C {lab_pin.sym} 1320 -1740 0 0 {name=l131 lab=p}
C {lab_pin.sym} 1360 -1710 0 1 {name=l132 lab=ns1}
C {lab_pin.sym} 1360 -1740 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1740 0 0 {name=NS0 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls o low, copy of the clamp} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1990 0 1 {name=l134 lab=ns1}
C {lab_pin.sym} 280 -1960 0 0 {name=l135 lab=p}
C {lab_pin.sym} 320 -1930 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 320 -1960 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1960 0 0 {name=NS1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls o low} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1990 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 540 -1960 0 0 {name=l139 lab=g}
C {lab_pin.sym} 580 -1930 0 1 {name=l140 lab=o}
C {lab_pin.sym} 580 -1960 0 1 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1960 0 0 {name=PS w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds o high below the level, from the loop} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1990 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 800 -1960 0 0 {name=l143 lab=hv}
C {lab_pin.sym} 840 -1930 0 1 {name=l144 lab=hv}
C {lab_pin.sym} 840 -1960 0 1 {name=l145 lab=hv}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1960 0 0 {name=MHV w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hv keeps the supply's peak} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1990 0 1 {name=l146 lab=hv}
C {lab_pin.sym} 1060 -1960 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1100 -1930 0 1 {name=l148 lab=o}
C {lab_pin.sym} 1100 -1960 0 1 {name=l149 lab=hv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1960 0 0 {name=MX w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls o high once vdd falls a threshold under hv} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1990 0 1 {name=l150 lab=hv}
C {lab_pin.sym} 1340 -1930 0 1 {name=l151 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -1960 0 0 {name=CHV w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {holds hv through a 10 us dip} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -2210 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 300 -2150 0 1 {name=l153 lab=hv}
C {sg13g2_pr/rhigh.sym} 300 -2180 0 0 {name=RHV body=vss w=0.5u l=8000u b=0 m=1 model=rhigh spiceprefix=X}
T {sets hv at dc, where mhv alone leaves it floating. hv follows a fall of vdd with a 13 us time constant at typical} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2210 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 540 -2180 0 0 {name=l155 lab=o}
C {lab_pin.sym} 580 -2150 0 1 {name=l156 lab=ob}
C {lab_pin.sym} 580 -2180 0 1 {name=l157 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2180 0 0 {name=MI1 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak against mi20 and mi21, so o at half a low supply still reads as reset. at equal strength ff 125 c released for 100 ns at 0.55 v on a 1 us ramp} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2210 0 1 {name=l158 lab=ob}
C {lab_pin.sym} 800 -2180 0 0 {name=l159 lab=o}
C {lab_pin.sym} 840 -2150 0 1 {name=l160 lab=oi}
C {lab_pin.sym} 840 -2180 0 1 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2180 0 0 {name=MI20 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down, see mi1} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2210 0 1 {name=l162 lab=oi}
C {lab_pin.sym} 1060 -2180 0 0 {name=l163 lab=o}
C {lab_pin.sym} 1100 -2150 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1100 -2180 0 1 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2180 0 0 {name=MI21 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -2210 0 1 {name=l166 lab=ob}
C {lab_pin.sym} 1340 -2150 0 1 {name=l167 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -2180 0 0 {name=CI w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
T {softens ob's edge, so the solver follows the slow fall as ob switches} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2430 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 280 -2400 0 0 {name=l169 lab=ob}
C {lab_pin.sym} 320 -2370 0 1 {name=l170 lab=pb}
C {lab_pin.sym} 320 -2400 0 1 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2400 0 0 {name=MI3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2430 0 1 {name=l172 lab=pb}
C {lab_pin.sym} 540 -2400 0 0 {name=l173 lab=ob}
C {lab_pin.sym} 580 -2370 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 580 -2400 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2400 0 0 {name=MI4 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 590 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -2430 0 1 {name=l176 lab=pb}
C {lab_pin.sym} 820 -2370 0 1 {name=l177 lab=c}
C {sg13g2_pr/rhigh.sym} 820 -2400 0 0 {name=RDL body=vss w=0.5u l=400u b=0 m=1 model=rhigh spiceprefix=X}
T {release delay, 0.3 to 0.9 us after a 1 us ramp} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -2430 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1080 -2370 0 1 {name=l179 lab=c}
C {sg13g2_pr/cap_cmim.sym} 1080 -2400 0 0 {name=CC w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
T {to vdd, so c starts high on a ramp} 1110 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2430 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1320 -2400 0 0 {name=l181 lab=c}
C {lab_pin.sym} 1360 -2370 0 1 {name=l182 lab=cb}
C {lab_pin.sym} 1360 -2400 0 1 {name=l183 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2400 0 0 {name=MJ1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 1370 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2650 0 1 {name=l184 lab=cb}
C {lab_pin.sym} 280 -2620 0 0 {name=l185 lab=c}
C {lab_pin.sym} 320 -2590 0 1 {name=l186 lab=cj}
C {lab_pin.sym} 320 -2620 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2620 0 0 {name=MJ20 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down, cb stays low until c has fallen far} 330 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2650 0 1 {name=l188 lab=cj}
C {lab_pin.sym} 540 -2620 0 0 {name=l189 lab=c}
C {lab_pin.sym} 580 -2590 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 580 -2620 0 1 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2620 0 0 {name=MJ21 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down} 590 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2650 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 800 -2620 0 0 {name=l193 lab=cb}
C {lab_pin.sym} 840 -2590 0 1 {name=l194 lab=por}
C {lab_pin.sym} 840 -2620 0 1 {name=l195 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2620 0 0 {name=MO1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output} 850 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2650 0 1 {name=l196 lab=por}
C {lab_pin.sym} 1060 -2620 0 0 {name=l197 lab=cb}
C {lab_pin.sym} 1100 -2590 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1100 -2620 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2620 0 0 {name=MO2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output} 1110 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -2650 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1340 -2590 0 1 {name=l201 lab=por}
C {sg13g2_pr/cap_cmim.sym} 1340 -2620 0 0 {name=CO1 w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
T {por follows a ramp before mo1 can} 1370 -2580 0 0 0.15 0.15 {}
