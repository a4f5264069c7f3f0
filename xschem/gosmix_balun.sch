v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -40 0 0 {name=p1 lab=in}
C {ipin.sym} 40 -70 0 0 {name=p2 lab=tap}
C {iopin.sym} 40 -100 0 0 {name=p3 lab=ct}
C {opin.sym} 40 -130 0 0 {name=p4 lab=outp}
C {opin.sym} 40 -160 0 0 {name=p5 lab=outn}
C {iopin.sym} 40 -190 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 300 -230 0 1 {name=l1 lab=tap}
C {lab_pin.sym} 300 -170 0 1 {name=l2 lab=x1}
C {ind.sym} 300 -200 0 0 {name=L1 value=25p}
T {primary tap segment, one turn unit} 330 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -230 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 560 -170 0 1 {name=l4 lab=vss}
C {res.sym} 560 -200 0 0 {name=R1 value=0.448}
T {q of 10 at 28.5 ghz} 590 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l5 lab=in}
C {lab_pin.sym} 820 -170 0 1 {name=l6 lab=x2}
C {ind.sym} 820 -200 0 0 {name=L2 value=100p}
T {primary upper segment, two turn units} 850 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -230 0 1 {name=l7 lab=x2}
C {lab_pin.sym} 1080 -170 0 1 {name=l8 lab=tap}
C {res.sym} 1080 -200 0 0 {name=R2 value=1.79}
T {q of 10 at 28.5 ghz} 1110 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1340 -170 0 1 {name=l10 lab=x3}
C {ind.sym} 1340 -200 0 0 {name=L3 value=56.25p}
T {secondary half, 1.5 turn units} 1370 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -450 0 1 {name=l11 lab=x3}
C {lab_pin.sym} 300 -390 0 1 {name=l12 lab=ct}
C {res.sym} 300 -420 0 0 {name=R3 value=1.007}
T {q of 10 at 28.5 ghz} 330 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 -450 0 1 {name=l13 lab=ct}
C {lab_pin.sym} 560 -390 0 1 {name=l14 lab=x4}
C {ind.sym} 560 -420 0 0 {name=L4 value=56.25p}
T {secondary half, 1.5 turn units} 590 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -450 0 1 {name=l15 lab=x4}
C {lab_pin.sym} 820 -390 0 1 {name=l16 lab=outn}
C {res.sym} 820 -420 0 0 {name=R4 value=1.007}
T {q of 10 at 28.5 ghz} 850 -380 0 0 0.15 0.15 {}
C {k.sym} 1080 -420 0 0 {name=K12 L1=L1 L2=L2 K=0.95}
T {primary segments share one spiral} 1110 -385 0 0 0.15 0.15 {}
C {k.sym} 1340 -420 0 0 {name=K34 L1=L3 L2=L4 K=0.95}
T {secondary halves share one spiral} 1370 -385 0 0 0.15 0.15 {}
C {k.sym} 300 -640 0 0 {name=K13 L1=L1 L2=L3 K=0.9}
T {stacked primary and secondary} 330 -605 0 0 0.15 0.15 {}
C {k.sym} 560 -640 0 0 {name=K14 L1=L1 L2=L4 K=0.9}
C {k.sym} 820 -640 0 0 {name=K23 L1=L2 L2=L3 K=0.9}
C {k.sym} 1080 -640 0 0 {name=K24 L1=L2 L2=L4 K=0.9}
C {lab_pin.sym} 1340 -670 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1340 -610 0 1 {name=l18 lab=outn}
C {capa.sym} 1340 -640 0 0 {name=C1 value=8f}
T {interwinding capacitance} 1370 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -890 0 1 {name=l19 lab=in}
C {lab_pin.sym} 300 -830 0 1 {name=l20 lab=vss}
C {capa.sym} 300 -860 0 0 {name=C2 value=4f}
T {primary to substrate} 330 -820 0 0 0.15 0.15 {}
