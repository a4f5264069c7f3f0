v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=lop}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=lon}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=rfp}
C {ipin.sym} 40 -130 0 0 {name=p4 lab=rfn}
C {iopin.sym} 40 -160 0 0 {name=p5 lab=sp}
C {iopin.sym} 40 -190 0 0 {name=p6 lab=sn}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=lop}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=rfp}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron near 400 ohm, rs || rf sets the tia loop gain} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -230 0 1 {name=l5 lab=lon}
C {lab_pin.sym} 540 -200 0 0 {name=l6 lab=rfn}
C {lab_pin.sym} 580 -170 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron near 400 ohm, rs || rf sets the tia loop gain} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -230 0 1 {name=l9 lab=lop}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=rfn}
C {lab_pin.sym} 840 -170 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 840 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=M3 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron near 400 ohm, rs || rf sets the tia loop gain} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 lab=lon}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 lab=rfp}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=M4 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ron near 400 ohm, rs || rf sets the tia loop gain} 1110 -160 0 0 0.15 0.15 {}
