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
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RD1 body=vss w=0.5u l=7650u b=0 m=1 model=rhigh spiceprefix=X}
T {divider top, 44 mohm in all at typ, 0.05 ua at fast and hot} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -230 0 1 {name=l3 lab=x}
C {lab_pin.sym} 560 -170 0 1 {name=l4 lab=h}
C {sg13g2_pr/rhigh.sym} 560 -200 0 0 {name=RD2 body=vss w=0.5u l=5625u b=0 m=1 model=rhigh spiceprefix=X}
T {x at 0.42 vdd in reset, release near 0.89 v at typ} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l5 lab=h}
C {lab_pin.sym} 820 -170 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rhigh.sym} 820 -200 0 0 {name=RD3 body=vss w=0.5u l=200u b=0 m=1 model=rhigh spiceprefix=X}
T {hysteresis, 27 to 38 mv} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l7 lab=h}
C {lab_pin.sym} 1060 -200 0 0 {name=l8 lab=por}
C {lab_pin.sym} 1100 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MH1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts rd3 while por is high} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1340 -170 0 1 {name=l12 lab=x}
C {sg13g2_pr/cap_cmim.sym} 1340 -200 0 0 {name=CX1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.49 pf carries x along a fast ramp, which the divider's own capacitance would delay by microseconds} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -450 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 300 -390 0 1 {name=l14 lab=r}
C {sg13g2_pr/rhigh.sym} 300 -420 0 0 {name=RR1 body=vss w=0.5u l=2933u b=0 m=1 model=rhigh spiceprefix=X}
T {0.15 ua at fast and hot, its negative tc offsets the stack's} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l15 lab=r}
C {lab_pin.sym} 540 -420 0 0 {name=l16 lab=r}
C {lab_pin.sym} 580 -390 0 1 {name=l17 lab=r1}
C {lab_pin.sym} 580 -420 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MR1 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, 0.5 by 40 um in four gates at the kit's 10 um limit. it runs at the current density of the former 1 by 30 um stack, where the release level holds over temperature} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l19 lab=r1}
C {lab_pin.sym} 800 -420 0 0 {name=l20 lab=r}
C {lab_pin.sym} 840 -390 0 1 {name=l21 lab=r2}
C {lab_pin.sym} 840 -420 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MR2 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l23 lab=r2}
C {lab_pin.sym} 1060 -420 0 0 {name=l24 lab=r}
C {lab_pin.sym} 1100 -390 0 1 {name=l25 lab=r3}
C {lab_pin.sym} 1100 -420 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MR3 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l27 lab=r3}
C {lab_pin.sym} 1320 -420 0 0 {name=l28 lab=r}
C {lab_pin.sym} 1360 -390 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1360 -420 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=MR4 w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -670 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 300 -610 0 1 {name=l32 lab=r}
C {sg13g2_pr/cap_cmim.sym} 300 -640 0 0 {name=CR1 w=11u l=11u m=1 model=cap_cmim spiceprefix=X}
T {keeps r above x on a 1 us ramp. at 10 um the comparator trips early at fast_hot, at 12 um a dip at slow_cold holds r down too long} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l33 lab=t}
C {lab_pin.sym} 540 -640 0 0 {name=l34 lab=r}
C {lab_pin.sym} 580 -610 0 1 {name=l35 lab=r1}
C {lab_pin.sym} 580 -640 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=MT1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 0.3 of the reference current with its source on r1} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -670 0 1 {name=l37 lab=pd}
C {lab_pin.sym} 800 -640 0 0 {name=l38 lab=x}
C {lab_pin.sym} 840 -610 0 1 {name=l39 lab=t}
C {lab_pin.sym} 840 -640 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -640 0 0 {name=MA1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {comparator, 1 by 1 um so t and o follow a 1 us ramp} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -670 0 1 {name=l41 lab=o}
C {lab_pin.sym} 1060 -640 0 0 {name=l42 lab=r}
C {lab_pin.sym} 1100 -610 0 1 {name=l43 lab=t}
C {lab_pin.sym} 1100 -640 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -640 0 0 {name=MA2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {comparator} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -670 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1320 -640 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1360 -610 0 1 {name=l47 lab=pd}
C {lab_pin.sym} 1360 -640 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -640 0 0 {name=MP1 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 280 -860 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 320 -830 0 1 {name=l51 lab=o}
C {lab_pin.sym} 320 -860 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -860 0 0 {name=MP2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, o high once x passes r} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 540 -860 0 0 {name=l54 lab=o}
C {lab_pin.sym} 580 -830 0 1 {name=l55 lab=c}
C {lab_pin.sym} 580 -860 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -860 0 0 {name=MC1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges c in a dip to 0.5 v at slow_cold} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l57 lab=c}
C {lab_pin.sym} 800 -860 0 0 {name=l58 lab=o}
C {lab_pin.sym} 840 -830 0 1 {name=l59 lab=ar}
C {lab_pin.sym} 840 -860 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -860 0 0 {name=MC2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release delay} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l61 lab=ar}
C {lab_pin.sym} 1060 -860 0 0 {name=l62 lab=r}
C {lab_pin.sym} 1100 -830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 -860 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -860 0 0 {name=MC3 w=0.25u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release delay from a copy of the reference current, so c holds until r is up} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -890 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1340 -830 0 1 {name=l66 lab=c}
C {sg13g2_pr/cap_cmim.sym} 1340 -860 0 0 {name=CC1 w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
T {75 ff to vdd, so c starts high on a supply ramp} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 280 -1080 0 0 {name=l68 lab=c}
C {lab_pin.sym} 320 -1050 0 1 {name=l69 lab=s}
C {lab_pin.sym} 320 -1080 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1080 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -1110 0 1 {name=l71 lab=s}
C {lab_pin.sym} 540 -1080 0 0 {name=l72 lab=c}
C {lab_pin.sym} 580 -1050 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 580 -1080 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1080 0 0 {name=MS2 w=0.2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long gate holds s low from about 0.35 v, 0.2 um wide to leak under 10 na at fast and hot} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -1110 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 800 -1080 0 0 {name=l76 lab=s}
C {lab_pin.sym} 840 -1050 0 1 {name=l77 lab=por}
C {lab_pin.sym} 840 -1080 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -1080 0 0 {name=MO1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives por from 0.4 v} 850 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -1110 0 1 {name=l79 lab=por}
C {lab_pin.sym} 1060 -1080 0 0 {name=l80 lab=s}
C {lab_pin.sym} 1100 -1050 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1100 -1080 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1080 0 0 {name=MO2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage} 1110 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -1110 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1340 -1050 0 1 {name=l84 lab=por}
C {sg13g2_pr/cap_cmim.sym} 1340 -1080 0 0 {name=CO1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {por follows a 1 us ramp at slow_cold before mo1 can} 1370 -1040 0 0 0.15 0.15 {}
