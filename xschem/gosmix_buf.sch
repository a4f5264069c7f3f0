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
C {ipin.sym} 40 -160 0 0 {name=p5 lab=buf_en}
C {ipin.sym} 40 -190 0 0 {name=p6 lab=cmi}
C {ipin.sym} 40 -220 0 0 {name=p7 lab=ib}
C {iopin.sym} 40 -250 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 -280 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MND w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {constant-gm reference diode, 100 ua} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -170 0 1 {name=l5 lab=off}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=buf_en}
C {lab_pin.sym} 580 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MINP w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp_en inverter, strong so the sinks turn on with the header} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -230 0 1 {name=l9 lab=off}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=buf_en}
C {lab_pin.sym} 840 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=MINN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp_en inverter} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -170 0 1 {name=l13 lab=hx}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=off}
C {lab_pin.sym} 1100 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MHAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header driver first stage} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -230 0 1 {name=l17 lab=hx}
C {lab_pin.sym} 1320 -200 0 0 {name=l18 lab=off}
C {lab_pin.sym} 1360 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1360 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=MHAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {header driver first stage} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -390 0 1 {name=l21 lab=hdr}
C {lab_pin.sym} 280 -420 0 0 {name=l22 lab=hx}
C {lab_pin.sym} 320 -450 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -420 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MHIP w=16u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong driver so the header leads the sinks} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -450 0 1 {name=l25 lab=hdr}
C {lab_pin.sym} 540 -420 0 0 {name=l26 lab=hx}
C {lab_pin.sym} 580 -390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 -420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -420 0 0 {name=MHIN w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong driver so the header leads the sinks} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -390 0 1 {name=l29 lab=vdh}
C {lab_pin.sym} 800 -420 0 0 {name=l30 lab=hdr}
C {lab_pin.sym} 840 -450 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 840 -420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -420 0 0 {name=MHD w=200u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower drain header, 10 ma at 20 mv} 850 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -450 0 1 {name=l33 lab=inp}
C {lab_pin.sym} 1080 -390 0 1 {name=l34 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 1080 -420 0 0 {name=CP w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
T {gate coupling, 2 pf} 1110 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -450 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 1340 -390 0 1 {name=l36 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1340 -420 0 0 {name=CN w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
T {gate coupling, 2 pf} 1370 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -670 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 300 -610 0 1 {name=l38 lab=cmi}
C {sg13g2_pr/rhigh.sym} 300 -640 0 0 {name=RP body=vss w=0.5u l=1.6u b=0 m=1 model=rhigh spiceprefix=X}
T {gate bias, 4.4 kohm, fast recovery of the turn-on dip} 330 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -670 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 560 -610 0 1 {name=l40 lab=cmi}
C {sg13g2_pr/rhigh.sym} 560 -640 0 0 {name=RN body=vss w=0.5u l=1.6u b=0 m=1 model=rhigh spiceprefix=X}
T {gate bias, 4.4 kohm, fast recovery of the turn-on dip} 590 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -670 0 1 {name=l41 lab=vdh}
C {lab_pin.sym} 800 -640 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 840 -610 0 1 {name=l43 lab=ifp}
C {lab_pin.sym} 840 -640 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -640 0 0 {name=MFP w=180u l=0.13u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 180 um so its gate stays 0.13 v under vdd at 1.08 v and 125 c} 850 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -670 0 1 {name=l45 lab=vdh}
C {lab_pin.sym} 1060 -640 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 1100 -610 0 1 {name=l47 lab=ifn}
C {lab_pin.sym} 1100 -640 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -640 0 0 {name=MFN w=180u l=0.13u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 180 um so its gate stays 0.13 v under vdd at 1.08 v and 125 c} 1110 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 -670 0 1 {name=l49 lab=ifp}
C {lab_pin.sym} 1320 -640 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1360 -610 0 1 {name=l51 lab=fp}
C {lab_pin.sym} 1360 -640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -640 0 0 {name=MSP w=200u l=0.26u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower sink, 5 ma} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -890 0 1 {name=l53 lab=fp}
C {lab_pin.sym} 280 -860 0 0 {name=l54 lab=foot}
C {lab_pin.sym} 320 -830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -860 0 0 {name=MFTP w=200u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot, 24 mv at 5 ma, as wide as the sink so the off stack cuts its leakage} 330 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -890 0 1 {name=l57 lab=ifn}
C {lab_pin.sym} 540 -860 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 580 -830 0 1 {name=l59 lab=fn}
C {lab_pin.sym} 580 -860 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -860 0 0 {name=MSN w=200u l=0.26u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower sink, 5 ma} 590 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -890 0 1 {name=l61 lab=fn}
C {lab_pin.sym} 800 -860 0 0 {name=l62 lab=foot}
C {lab_pin.sym} 840 -830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 840 -860 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -860 0 0 {name=MFTN w=200u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot, 24 mv at 5 ma, as wide as the sink so the off stack cuts its leakage} 850 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -890 0 1 {name=l65 lab=ifp}
C {lab_pin.sym} 1080 -830 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 -860 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
T {pin wiring} 1110 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -890 0 1 {name=l67 lab=ifn}
C {lab_pin.sym} 1340 -830 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 -860 0 0 {name=CW2 C=30f model=cparasitic spiceprefix=X}
T {pin wiring} 1370 -820 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -1110 0 1 {name=l69 lab=gp}
C {lab_pin.sym} 300 -1050 0 1 {name=l70 lab=hdr}
C {sg13g2_pr/cap_cmim.sym} 300 -1080 0 0 {name=CKP w=4.9u l=4.9u m=1 model=cap_cmim spiceprefix=X}
T {cancels part of the drain kick through the follower at header turn-on} 330 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -1110 0 1 {name=l71 lab=gn}
C {lab_pin.sym} 560 -1050 0 1 {name=l72 lab=hdr}
C {sg13g2_pr/cap_cmim.sym} 560 -1080 0 0 {name=CKN w=4.9u l=4.9u m=1 model=cap_cmim spiceprefix=X}
T {cancels part of the drain kick through the follower at header turn-on} 590 -1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -5450 0 1 {name=l73 lab=foot}
C {lab_pin.sym} 800 -5480 0 0 {name=l74 lab=off}
C {lab_pin.sym} 840 -5510 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 840 -5480 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -5480 0 0 {name=MIFP w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {foot driver, 400 um of foot gates} 850 -5440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -5510 0 1 {name=l77 lab=foot}
C {lab_pin.sym} 1060 -5480 0 0 {name=l78 lab=off}
C {lab_pin.sym} 1100 -5450 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 -5480 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -5480 0 0 {name=MIFN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot driver} 1110 -5440 0 0 0.15 0.15 {}
