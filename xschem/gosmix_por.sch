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
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RD1 body=vss w=0.5u l=1715u b=0 m=1 model=rhigh spiceprefix=X}
T {divider top, 9.7 mohm in all, 0.23 ua at fast and hot} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -230 0 1 {name=l3 lab=x}
C {lab_pin.sym} 560 -170 0 1 {name=l4 lab=h}
C {sg13g2_pr/rhigh.sym} 560 -200 0 0 {name=RD2 body=vss w=0.5u l=1235u b=0 m=1 model=rhigh spiceprefix=X}
T {x at 0.42 vdd in reset, release near 0.87 v at typ} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l5 lab=h}
C {lab_pin.sym} 820 -170 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rhigh.sym} 820 -200 0 0 {name=RD3 body=vss w=0.5u l=50u b=0 m=1 model=rhigh spiceprefix=X}
T {hysteresis, 29 to 42 mv} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l7 lab=h}
C {lab_pin.sym} 1060 -200 0 0 {name=l8 lab=por}
C {lab_pin.sym} 1100 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MH1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts rd3 while por is high} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1340 -170 0 1 {name=l12 lab=r}
C {sg13g2_pr/rhigh.sym} 1340 -200 0 0 {name=RR1 body=vss w=0.5u l=1100u b=0 m=1 model=rhigh spiceprefix=X}
T {0.15 ua at the threshold at typ, its negative tc offsets the stack's} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -450 0 1 {name=l13 lab=r}
C {lab_pin.sym} 280 -420 0 0 {name=l14 lab=r}
C {lab_pin.sym} 320 -390 0 1 {name=l15 lab=r1}
C {lab_pin.sym} 320 -420 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=MR1 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, one 1 by 30 um gate split at the kit's 10 um limit, narrower gates spread more over the corners} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l17 lab=r1}
C {lab_pin.sym} 540 -420 0 0 {name=l18 lab=r}
C {lab_pin.sym} 580 -390 0 1 {name=l19 lab=r2}
C {lab_pin.sym} 580 -420 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MR2 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -450 0 1 {name=l21 lab=r2}
C {lab_pin.sym} 800 -420 0 0 {name=l22 lab=r}
C {lab_pin.sym} 840 -390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 840 -420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -420 0 0 {name=MR3 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l25 lab=t}
C {lab_pin.sym} 1060 -420 0 0 {name=l26 lab=r}
C {lab_pin.sym} 1100 -390 0 1 {name=l27 lab=r1}
C {lab_pin.sym} 1100 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=MT1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 0.2 of the reference current with its source on r1} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l29 lab=pd}
C {lab_pin.sym} 1320 -420 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1360 -390 0 1 {name=l31 lab=t}
C {lab_pin.sym} 1360 -420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -420 0 0 {name=MA1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {comparator, 2 by 2 um against offset} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -670 0 1 {name=l33 lab=o}
C {lab_pin.sym} 280 -640 0 0 {name=l34 lab=r}
C {lab_pin.sym} 320 -610 0 1 {name=l35 lab=t}
C {lab_pin.sym} 320 -640 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -640 0 0 {name=MA2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {comparator} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -670 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 540 -640 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 580 -610 0 1 {name=l39 lab=pd}
C {lab_pin.sym} 580 -640 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -640 0 0 {name=MP1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -670 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 800 -640 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 840 -610 0 1 {name=l43 lab=o}
C {lab_pin.sym} 840 -640 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -640 0 0 {name=MP2 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, o high once x passes r} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -670 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1060 -640 0 0 {name=l46 lab=o}
C {lab_pin.sym} 1100 -610 0 1 {name=l47 lab=c}
C {lab_pin.sym} 1100 -640 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -640 0 0 {name=MC1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges c in a dip to 0.5 v at slow_cold} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -670 0 1 {name=l49 lab=c}
C {lab_pin.sym} 1340 -610 0 1 {name=l50 lab=ar}
C {sg13g2_pr/rhigh.sym} 1340 -640 0 0 {name=RC1 body=vss w=0.5u l=400u b=0 m=1 model=rhigh spiceprefix=X}
T {release delay, 1.3 mohm} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l51 lab=ar}
C {lab_pin.sym} 280 -860 0 0 {name=l52 lab=o}
C {lab_pin.sym} 320 -830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=MC2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release delay} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -890 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 560 -830 0 1 {name=l56 lab=c}
C {sg13g2_pr/cap_cmim.sym} 560 -860 0 0 {name=CC1 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
T {0.3 pf to vdd, so c starts high on a supply ramp} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 800 -860 0 0 {name=l58 lab=c}
C {lab_pin.sym} 840 -830 0 1 {name=l59 lab=s}
C {lab_pin.sym} 840 -860 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -860 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -890 0 1 {name=l61 lab=s}
C {lab_pin.sym} 1060 -860 0 0 {name=l62 lab=c}
C {lab_pin.sym} 1100 -830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 -860 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -860 0 0 {name=MS2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long gate holds s low from about 0.35 v} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -890 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 -860 0 0 {name=l66 lab=s}
C {lab_pin.sym} 1360 -830 0 1 {name=l67 lab=por}
C {lab_pin.sym} 1360 -860 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=MO1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives por from 0.4 v} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -1110 0 1 {name=l69 lab=por}
C {lab_pin.sym} 280 -1080 0 0 {name=l70 lab=s}
C {lab_pin.sym} 320 -1050 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 -1080 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1080 0 0 {name=MO2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1110 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 560 -1050 0 1 {name=l74 lab=por}
C {sg13g2_pr/cap_cmim.sym} 560 -1080 0 0 {name=CO1 w=7.5u l=7.5u m=1 model=cap_cmim spiceprefix=X}
T {por follows a 1 us ramp at slow_cold before mo1 can} 590 -1040 0 0 0.15 0.15 {}
