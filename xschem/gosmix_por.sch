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
C {lab_pin.sym} 300 -170 0 1 {name=l2 lab=pr}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RP1 body=vss w=0.5u l=100u b=0 m=1 model=rhigh spiceprefix=X}
T {power-on delay, 0.3 mohm, ends near the end of a 1 us ramp at fast_hot} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -230 0 1 {name=l3 lab=pr}
C {lab_pin.sym} 560 -170 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=CP1 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
T {power-on delay, 2 pf} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 800 -200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 840 -230 0 1 {name=l7 lab=pr}
C {lab_pin.sym} 840 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=MP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {discharge on supply loss} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -170 0 1 {name=l9 lab=pa}
C {lab_pin.sym} 1060 -200 0 0 {name=l10 lab=pr}
C {lab_pin.sym} 1100 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {schmitt trigger} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -170 0 1 {name=l13 lab=ps}
C {lab_pin.sym} 1320 -200 0 0 {name=l14 lab=pr}
C {lab_pin.sym} 1360 -230 0 1 {name=l15 lab=pa}
C {lab_pin.sym} 1360 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {schmitt trigger} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -390 0 1 {name=l17 lab=pa}
C {lab_pin.sym} 280 -420 0 0 {name=l18 lab=ps}
C {lab_pin.sym} 320 -450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {schmitt feedback} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l21 lab=na}
C {lab_pin.sym} 540 -420 0 0 {name=l22 lab=pr}
C {lab_pin.sym} 580 -390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {schmitt trigger} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l25 lab=ps}
C {lab_pin.sym} 800 -420 0 0 {name=l26 lab=pr}
C {lab_pin.sym} 840 -390 0 1 {name=l27 lab=na}
C {lab_pin.sym} 840 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MP5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {schmitt trigger} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l29 lab=na}
C {lab_pin.sym} 1060 -420 0 0 {name=l30 lab=ps}
C {lab_pin.sym} 1100 -390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1100 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MP6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {schmitt feedback} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l33 lab=pq}
C {lab_pin.sym} 1320 -420 0 0 {name=l34 lab=ps}
C {lab_pin.sym} 1360 -390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1360 -420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=MP7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {por buffer} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -610 0 1 {name=l37 lab=pq}
C {lab_pin.sym} 280 -640 0 0 {name=l38 lab=ps}
C {lab_pin.sym} 320 -670 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 -640 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=MP8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {por buffer} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l41 lab=por}
C {lab_pin.sym} 540 -640 0 0 {name=l42 lab=pq}
C {lab_pin.sym} 580 -610 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 -640 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=MP9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {por buffer} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -610 0 1 {name=l45 lab=por}
C {lab_pin.sym} 800 -640 0 0 {name=l46 lab=pq}
C {lab_pin.sym} 840 -670 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 840 -640 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -640 0 0 {name=MP10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {por buffer} 850 -600 0 0 0.15 0.15 {}
