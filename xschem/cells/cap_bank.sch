v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -200 0 0 0 {name=p1 lab=node}
C {ipin.sym} -200 40 0 0 {name=p2 lab=b4}
C {ipin.sym} -200 80 0 0 {name=p3 lab=b3}
C {ipin.sym} -200 120 0 0 {name=p4 lab=b2}
C {ipin.sym} -200 160 0 0 {name=p5 lab=b1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=b0}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N0 model=pmos_slvt nfin=10 m=63}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=node}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vdd}
T {630 fins slvt gate to vdd: fixed load that sets band 0 at ss; it inverts further at ff, which narrows the spread of band 0} -20 460 0 0 0.15 0.15 {}
C {cap.sym} 400 400 0 0 {name=C1 value=\{9.2f*cfac\}}
C {lab_pin.sym} 400 370 0 0 {name=l5 lab=node}
C {lab_pin.sym} 400 430 0 0 {name=l6 lab=x0}
T {9.2 fF: the band step, 9% of the node at the fast end at tt} 380 460 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=N1 model=nmos_rvt nfin=4 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l7 lab=x0}
C {lab_pin.sym} 780 400 0 1 {name=l8 lab=b0}
C {lab_pin.sym} 820 430 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l10 lab=vss}
T {4 fins x1: series switch, small drain cap and low leakage} 780 460 0 0 0.15 0.15 {}
C {res.sym} 1200 400 0 0 {name=R1 value=\{2meg*rfac\}}
C {lab_pin.sym} 1200 370 0 0 {name=l11 lab=x0}
C {lab_pin.sym} 1200 430 0 0 {name=l12 lab=vdd}
T {2 Mohm: holds x0 within 30 mV of vdd against the switch's leakage at ss, 105 C} 1180 460 0 0 0.15 0.15 {}
C {cap.sym} 0 700 0 0 {name=C2 value=\{18.4f*cfac\}}
C {lab_pin.sym} 0 670 0 0 {name=l13 lab=node}
C {lab_pin.sym} 0 730 0 0 {name=l14 lab=x1}
T {18.4 fF: 2 band steps} -20 760 0 0 0.15 0.15 {}
C {nfet.sym} 400 700 0 0 {name=N2 model=nmos_rvt nfin=4 m=2}
C {lab_pin.sym} 420 670 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 380 700 0 1 {name=l16 lab=b1}
C {lab_pin.sym} 420 730 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l18 lab=vss}
T {4 fins x2: series switch, small drain cap and low leakage} 380 760 0 0 0.15 0.15 {}
C {res.sym} 800 700 0 0 {name=R2 value=\{2meg*rfac\}}
C {lab_pin.sym} 800 670 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 800 730 0 0 {name=l20 lab=vdd}
T {2 Mohm: holds x1 within 30 mV of vdd against the switch's leakage at ss, 105 C} 780 760 0 0 0.15 0.15 {}
C {cap.sym} 1200 700 0 0 {name=C3 value=\{36.8f*cfac\}}
C {lab_pin.sym} 1200 670 0 0 {name=l21 lab=node}
C {lab_pin.sym} 1200 730 0 0 {name=l22 lab=x2}
T {36.8 fF: 4 band steps} 1180 760 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=N3 model=nmos_rvt nfin=4 m=4}
C {lab_pin.sym} 20 970 0 0 {name=l23 lab=x2}
C {lab_pin.sym} -20 1000 0 1 {name=l24 lab=b2}
C {lab_pin.sym} 20 1030 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l26 lab=vss}
T {4 fins x4: series switch, small drain cap and low leakage} -20 1060 0 0 0.15 0.15 {}
C {res.sym} 400 1000 0 0 {name=R3 value=\{2meg*rfac\}}
C {lab_pin.sym} 400 970 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 400 1030 0 0 {name=l28 lab=vdd}
T {2 Mohm: holds x2 within 30 mV of vdd against the switch's leakage at ss, 105 C} 380 1060 0 0 0.15 0.15 {}
C {cap.sym} 800 1000 0 0 {name=C4 value=\{73.6f*cfac\}}
C {lab_pin.sym} 800 970 0 0 {name=l29 lab=node}
C {lab_pin.sym} 800 1030 0 0 {name=l30 lab=x3}
T {73.6 fF: 8 band steps} 780 1060 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1000 0 0 {name=N4 model=nmos_rvt nfin=4 m=8}
C {lab_pin.sym} 1220 970 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 1180 1000 0 1 {name=l32 lab=b3}
C {lab_pin.sym} 1220 1030 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l34 lab=vss}
T {4 fins x8: series switch, small drain cap and low leakage} 1180 1060 0 0 0.15 0.15 {}
C {res.sym} 0 1300 0 0 {name=R4 value=\{2meg*rfac\}}
C {lab_pin.sym} 0 1270 0 0 {name=l35 lab=x3}
C {lab_pin.sym} 0 1330 0 0 {name=l36 lab=vdd}
T {2 Mohm: holds x3 within 30 mV of vdd against the switch's leakage at ss, 105 C} -20 1360 0 0 0.15 0.15 {}
C {cap.sym} 400 1300 0 0 {name=C5 value=\{147.2f*cfac\}}
C {lab_pin.sym} 400 1270 0 0 {name=l37 lab=node}
C {lab_pin.sym} 400 1330 0 0 {name=l38 lab=x4}
T {147.2 fF: 16 band steps} 380 1360 0 0 0.15 0.15 {}
C {nfet.sym} 800 1300 0 0 {name=N5 model=nmos_rvt nfin=4 m=16}
C {lab_pin.sym} 820 1270 0 0 {name=l39 lab=x4}
C {lab_pin.sym} 780 1300 0 1 {name=l40 lab=b4}
C {lab_pin.sym} 820 1330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l42 lab=vss}
T {4 fins x16: series switch, small drain cap and low leakage} 780 1360 0 0 0.15 0.15 {}
C {res.sym} 1200 1300 0 0 {name=R5 value=\{2meg*rfac\}}
C {lab_pin.sym} 1200 1270 0 0 {name=l43 lab=x4}
C {lab_pin.sym} 1200 1330 0 0 {name=l44 lab=vdd}
T {2 Mohm: holds x4 within 30 mV of vdd against the switch's leakage at ss, 105 C} 1180 1360 0 0 0.15 0.15 {}
