v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=a}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=b}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=iref}
C {ipin.sym} 40 -130 0 0 {name=p4 lab=en}
C {opin.sym} 40 -160 0 0 {name=p5 lab=cm_ok}
C {iopin.sym} 40 -190 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 -170 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MIP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en inverter, 0.5 um cuts its leakage while enabled} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -230 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 580 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MIN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en inverter; a 0.13 um nmos leaks less than a longer one at 125 c} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -230 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 840 -170 0 1 {name=l11 lab=nb1}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=MB0 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of the 50 ua reference diode, seven 1/2 um in series for 0.37 ua; within 6% over the corners and -40 to 125 c, where four 0.3/1 um move by a factor of two} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 lab=nb1}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 lab=nb2}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MB1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror stack} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l17 lab=nb2}
C {lab_pin.sym} 1320 -200 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1360 -170 0 1 {name=l19 lab=nb3}
C {lab_pin.sym} 1360 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=MB2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror stack} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -450 0 1 {name=l21 lab=nb3}
C {lab_pin.sym} 280 -420 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 320 -390 0 1 {name=l23 lab=nb4}
C {lab_pin.sym} 320 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MB3 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror stack} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l25 lab=nb4}
C {lab_pin.sym} 540 -420 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 580 -390 0 1 {name=l27 lab=nb5}
C {lab_pin.sym} 580 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MB4 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror stack} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l29 lab=nb5}
C {lab_pin.sym} 800 -420 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 840 -390 0 1 {name=l31 lab=nb6}
C {lab_pin.sym} 840 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MB5 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror stack} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l33 lab=nb6}
C {lab_pin.sym} 1060 -420 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 1100 -390 0 1 {name=l35 lab=nbs}
C {lab_pin.sym} 1100 -420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MB6 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror stack} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l73 lab=nbs}
C {lab_pin.sym} 1060 -860 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1100 -830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1100 -860 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -860 0 0 {name=MBE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias switch at the foot, 0.13 um for the least leakage} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -830 0 1 {name=l77 lab=pb}
C {lab_pin.sym} 1320 -860 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 1360 -890 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1360 -860 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=MPB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, the 1/2 um pmos unit at 0.36 ua; short so pb settles within 0.1 us of en} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1050 0 1 {name=l81 lab=pb}
C {lab_pin.sym} 280 -1080 0 0 {name=l82 lab=en}
C {lab_pin.sym} 320 -1110 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 320 -1080 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1080 0 0 {name=MPO w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls pb to vdd, so every mirror is off when disabled} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1050 0 1 {name=l85 lab=gl}
C {lab_pin.sym} 540 -1080 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 580 -1110 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 -1080 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1080 0 0 {name=MPS w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half unit, 0.2 ua up through rl} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1110 0 1 {name=l89 lab=gl}
C {lab_pin.sym} 820 -1050 0 1 {name=l90 lab=a}
C {sg13g2_pr/rppd.sym} 820 -1080 0 0 {name=RL body=vss w=0.5u l=52u b=0 m=1 model=rppd spiceprefix=X}
T {sets the half-width: 0.2 ua x 26.5 kohm, edges at 5 mv at typical; lower edge} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -1110 0 1 {name=l91 lab=a}
C {lab_pin.sym} 1080 -1050 0 1 {name=l92 lab=gh}
C {sg13g2_pr/rppd.sym} 1080 -1080 0 0 {name=RH body=vss w=0.5u l=52u b=0 m=1 model=rppd spiceprefix=X}
T {twin of rl, upper edge} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1050 0 1 {name=l93 lab=nr}
C {lab_pin.sym} 1320 -1080 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1360 -1110 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1360 -1080 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1080 0 0 {name=MPR w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half unit for the sink, twin of mps} 1370 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1330 0 1 {name=l97 lab=nr}
C {lab_pin.sym} 280 -1300 0 0 {name=l98 lab=nr}
C {lab_pin.sym} 320 -1270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 -1300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=MNR w=0.5u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink diode, 32 um long so the sink holds its current as gh follows the common mode} 330 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1330 0 1 {name=l101 lab=gh}
C {lab_pin.sym} 540 -1300 0 0 {name=l102 lab=nr}
C {lab_pin.sym} 580 -1270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 580 -1300 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1300 0 0 {name=MNS w=0.5u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls the same 0.2 ua through rh, so a carries no net current} 590 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1330 0 1 {name=l105 lab=nr}
C {lab_pin.sym} 800 -1300 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 840 -1270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 840 -1300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1300 0 0 {name=MKR w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink off when disabled} 850 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1270 0 1 {name=l109 lab=su}
C {lab_pin.sym} 1060 -1300 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 1100 -1330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1100 -1300 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1300 0 0 {name=MTU w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper tail, two units, 0.7 ua} 1110 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1270 0 1 {name=l113 lab=d1u}
C {lab_pin.sym} 1320 -1300 0 0 {name=l114 lab=gh}
C {lab_pin.sym} 1360 -1330 0 1 {name=l115 lab=su}
C {lab_pin.sym} 1360 -1300 0 1 {name=l116 lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1300 0 0 {name=M1U w=12u l=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 72 um2 for 0.26 mv vt sigma; bulk on the tail for headroom at 0.28 v in} 1370 -1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1490 0 1 {name=l117 lab=d2u}
C {lab_pin.sym} 280 -1520 0 0 {name=l118 lab=b}
C {lab_pin.sym} 320 -1550 0 1 {name=l119 lab=su}
C {lab_pin.sym} 320 -1520 0 1 {name=l120 lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1520 0 0 {name=M2U w=12u l=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 72 um2 for 0.26 mv vt sigma; bulk on the tail for headroom at 0.28 v in} 330 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1550 0 1 {name=l121 lab=d1u}
C {lab_pin.sym} 540 -1520 0 0 {name=l122 lab=d1u}
C {lab_pin.sym} 580 -1490 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 580 -1520 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1520 0 0 {name=M3U w=2u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, 2/32 um in strong inversion so its vt mismatch counts about 0.4 at the input} 590 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1550 0 1 {name=l125 lab=d2u}
C {lab_pin.sym} 800 -1520 0 0 {name=l126 lab=d1u}
C {lab_pin.sym} 840 -1490 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 840 -1520 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1520 0 0 {name=M4U w=2u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, 2/32 um in strong inversion so its vt mismatch counts about 0.4 at the input} 850 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1490 0 1 {name=l129 lab=tu}
C {lab_pin.sym} 1060 -1520 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 1100 -1550 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1100 -1520 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1520 0 0 {name=MSU w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage tail, one unit} 1110 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1490 0 1 {name=l133 lab=eu}
C {lab_pin.sym} 1320 -1520 0 0 {name=l134 lab=d1u}
C {lab_pin.sym} 1360 -1550 0 1 {name=l135 lab=tu}
C {lab_pin.sym} 1360 -1520 0 1 {name=l136 lab=tu}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1520 0 0 {name=M5U w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {compares the pair's drains, so the edge is taken with both at one voltage} 1370 -1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1710 0 1 {name=l137 lab=ou}
C {lab_pin.sym} 280 -1740 0 0 {name=l138 lab=d2u}
C {lab_pin.sym} 320 -1770 0 1 {name=l139 lab=tu}
C {lab_pin.sym} 320 -1740 0 1 {name=l140 lab=tu}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1740 0 0 {name=M6U w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small: its offset is divided by the first stage's gain} 330 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1770 0 1 {name=l141 lab=eu}
C {lab_pin.sym} 540 -1740 0 0 {name=l142 lab=eu}
C {lab_pin.sym} 580 -1710 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 580 -1740 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1740 0 0 {name=M7U w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage mirror} 590 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1770 0 1 {name=l145 lab=ou}
C {lab_pin.sym} 800 -1740 0 0 {name=l146 lab=eu}
C {lab_pin.sym} 840 -1710 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 840 -1740 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1740 0 0 {name=M8U w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage mirror} 850 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1710 0 1 {name=l149 lab=fu}
C {lab_pin.sym} 1060 -1740 0 0 {name=l150 lab=pb}
C {lab_pin.sym} 1100 -1770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1100 -1740 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1740 0 0 {name=MQU w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage load, half unit} 1110 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1770 0 1 {name=l153 lab=fu}
C {lab_pin.sym} 1320 -1740 0 0 {name=l154 lab=ou}
C {lab_pin.sym} 1360 -1710 0 1 {name=l155 lab=xu}
C {lab_pin.sym} 1360 -1740 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -1740 0 0 {name=M9U w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage, two in series: weaker than mq while the second stage is balanced, and they leak little} 1370 -1700 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1990 0 1 {name=l157 lab=xu}
C {lab_pin.sym} 280 -1960 0 0 {name=l158 lab=ou}
C {lab_pin.sym} 320 -1930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 320 -1960 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1960 0 0 {name=M10U w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage} 330 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1990 0 1 {name=l161 lab=d1u}
C {lab_pin.sym} 540 -1960 0 0 {name=l162 lab=enb}
C {lab_pin.sym} 580 -1930 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 580 -1960 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1960 0 0 {name=MKU1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds d1u low when disabled} 590 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1990 0 1 {name=l165 lab=d2u}
C {lab_pin.sym} 800 -1960 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 840 -1930 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 840 -1960 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -1960 0 0 {name=MKU2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds d2u low when disabled} 850 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1990 0 1 {name=l169 lab=ou}
C {lab_pin.sym} 1060 -1960 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 1100 -1930 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1100 -1960 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1960 0 0 {name=MKU3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ou low when disabled} 1110 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -1930 0 1 {name=l173 lab=fu}
C {lab_pin.sym} 1320 -1960 0 0 {name=l174 lab=en}
C {lab_pin.sym} 1360 -1990 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1360 -1960 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -1960 0 0 {name=MKU4 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds fu high when disabled, so cm_ok starts low} 1370 -1920 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2150 0 1 {name=l177 lab=sl}
C {lab_pin.sym} 280 -2180 0 0 {name=l178 lab=pb}
C {lab_pin.sym} 320 -2210 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 320 -2180 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2180 0 0 {name=MTL w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lower tail, two units, 0.7 ua} 330 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2150 0 1 {name=l181 lab=d1l}
C {lab_pin.sym} 540 -2180 0 0 {name=l182 lab=b}
C {lab_pin.sym} 580 -2210 0 1 {name=l183 lab=sl}
C {lab_pin.sym} 580 -2180 0 1 {name=l184 lab=sl}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2180 0 0 {name=M1L w=12u l=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 72 um2 for 0.26 mv vt sigma; bulk on the tail for headroom at 0.28 v in} 590 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2150 0 1 {name=l185 lab=d2l}
C {lab_pin.sym} 800 -2180 0 0 {name=l186 lab=gl}
C {lab_pin.sym} 840 -2210 0 1 {name=l187 lab=sl}
C {lab_pin.sym} 840 -2180 0 1 {name=l188 lab=sl}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2180 0 0 {name=M2L w=12u l=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 72 um2 for 0.26 mv vt sigma; bulk on the tail for headroom at 0.28 v in} 850 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2210 0 1 {name=l189 lab=d1l}
C {lab_pin.sym} 1060 -2180 0 0 {name=l190 lab=d1l}
C {lab_pin.sym} 1100 -2150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1100 -2180 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2180 0 0 {name=M3L w=2u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, 2/32 um in strong inversion so its vt mismatch counts about 0.4 at the input} 1110 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2210 0 1 {name=l193 lab=d2l}
C {lab_pin.sym} 1320 -2180 0 0 {name=l194 lab=d1l}
C {lab_pin.sym} 1360 -2150 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1360 -2180 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2180 0 0 {name=M4L w=2u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, 2/32 um in strong inversion so its vt mismatch counts about 0.4 at the input} 1370 -2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2370 0 1 {name=l197 lab=tl}
C {lab_pin.sym} 280 -2400 0 0 {name=l198 lab=pb}
C {lab_pin.sym} 320 -2430 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 320 -2400 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2400 0 0 {name=MSL w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage tail, one unit} 330 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2370 0 1 {name=l201 lab=el}
C {lab_pin.sym} 540 -2400 0 0 {name=l202 lab=d1l}
C {lab_pin.sym} 580 -2430 0 1 {name=l203 lab=tl}
C {lab_pin.sym} 580 -2400 0 1 {name=l204 lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2400 0 0 {name=M5L w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {compares the pair's drains, so the edge is taken with both at one voltage} 590 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2370 0 1 {name=l205 lab=ol}
C {lab_pin.sym} 800 -2400 0 0 {name=l206 lab=d2l}
C {lab_pin.sym} 840 -2430 0 1 {name=l207 lab=tl}
C {lab_pin.sym} 840 -2400 0 1 {name=l208 lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2400 0 0 {name=M6L w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small: its offset is divided by the first stage's gain} 850 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2430 0 1 {name=l209 lab=el}
C {lab_pin.sym} 1060 -2400 0 0 {name=l210 lab=el}
C {lab_pin.sym} 1100 -2370 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1100 -2400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2400 0 0 {name=M7L w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage mirror} 1110 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2430 0 1 {name=l213 lab=ol}
C {lab_pin.sym} 1320 -2400 0 0 {name=l214 lab=el}
C {lab_pin.sym} 1360 -2370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1360 -2400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2400 0 0 {name=M8L w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage mirror} 1370 -2360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2590 0 1 {name=l217 lab=fl}
C {lab_pin.sym} 280 -2620 0 0 {name=l218 lab=pb}
C {lab_pin.sym} 320 -2650 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 320 -2620 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -2620 0 0 {name=MQL w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage load, half unit} 330 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2650 0 1 {name=l221 lab=fl}
C {lab_pin.sym} 540 -2620 0 0 {name=l222 lab=ol}
C {lab_pin.sym} 580 -2590 0 1 {name=l223 lab=xl}
C {lab_pin.sym} 580 -2620 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -2620 0 0 {name=M9L w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage, two in series: weaker than mq while the second stage is balanced, and they leak little} 590 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2650 0 1 {name=l225 lab=xl}
C {lab_pin.sym} 800 -2620 0 0 {name=l226 lab=ol}
C {lab_pin.sym} 840 -2590 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 840 -2620 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -2620 0 0 {name=M10L w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage} 850 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2650 0 1 {name=l229 lab=d1l}
C {lab_pin.sym} 1060 -2620 0 0 {name=l230 lab=enb}
C {lab_pin.sym} 1100 -2590 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1100 -2620 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -2620 0 0 {name=MKL1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds d1l low when disabled} 1110 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2650 0 1 {name=l233 lab=d2l}
C {lab_pin.sym} 1320 -2620 0 0 {name=l234 lab=enb}
C {lab_pin.sym} 1360 -2590 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1360 -2620 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -2620 0 0 {name=MKL2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds d2l low when disabled} 1370 -2580 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -2870 0 1 {name=l237 lab=ol}
C {lab_pin.sym} 280 -2840 0 0 {name=l238 lab=enb}
C {lab_pin.sym} 320 -2810 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 320 -2840 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -2840 0 0 {name=MKL3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ol low when disabled} 330 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -2810 0 1 {name=l241 lab=fl}
C {lab_pin.sym} 540 -2840 0 0 {name=l242 lab=en}
C {lab_pin.sym} 580 -2870 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 580 -2840 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -2840 0 0 {name=MKL4 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds fl high when disabled, so cm_ok starts low} 590 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -2810 0 1 {name=l245 lab=n1}
C {lab_pin.sym} 800 -2840 0 0 {name=l246 lab=enb}
C {lab_pin.sym} 840 -2870 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 840 -2840 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -2840 0 0 {name=MO1 w=0.45u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flag nor, 0.5 um for leakage} 850 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -2810 0 1 {name=l249 lab=n2}
C {lab_pin.sym} 1060 -2840 0 0 {name=l250 lab=fu}
C {lab_pin.sym} 1100 -2870 0 1 {name=l251 lab=n1}
C {lab_pin.sym} 1100 -2840 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -2840 0 0 {name=MO2 w=0.45u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flag nor} 1110 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -2810 0 1 {name=l253 lab=cm_ok}
C {lab_pin.sym} 1320 -2840 0 0 {name=l254 lab=fl}
C {lab_pin.sym} 1360 -2870 0 1 {name=l255 lab=n2}
C {lab_pin.sym} 1360 -2840 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -2840 0 0 {name=MO3 w=0.45u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flag nor} 1370 -2800 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -3090 0 1 {name=l257 lab=cm_ok}
C {lab_pin.sym} 280 -3060 0 0 {name=l258 lab=enb}
C {lab_pin.sym} 320 -3030 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 320 -3060 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -3060 0 0 {name=MO4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {flag nor} 330 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -3090 0 1 {name=l261 lab=cm_ok}
C {lab_pin.sym} 540 -3060 0 0 {name=l262 lab=fu}
C {lab_pin.sym} 580 -3030 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 580 -3060 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -3060 0 0 {name=MO5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {flag nor} 590 -3020 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -3090 0 1 {name=l265 lab=cm_ok}
C {lab_pin.sym} 800 -3060 0 0 {name=l266 lab=fl}
C {lab_pin.sym} 840 -3030 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 840 -3060 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -3060 0 0 {name=MO6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {flag nor} 850 -3020 0 0 0.15 0.15 {}
