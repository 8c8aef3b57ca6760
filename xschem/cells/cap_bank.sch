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
C {nfet.sym} 0 400 0 0 {name=N1 model=nmos_slvt nfin=10 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=x0}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=node}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=x0}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {10 fins x1: gate unit, about 11% of the node at the fast end} -20 460 0 0 0.15 0.15 {}
C {nfet.sym} 400 400 0 0 {name=N2 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l5 lab=x0}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=b0}
C {lab_pin.sym} 420 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l8 lab=vss}
T {4 fins x1: switch, small drain cap keeps band 0 fast} 380 460 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=N3 model=nmos_slvt nfin=10 m=2}
C {lab_pin.sym} 820 370 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=node}
C {lab_pin.sym} 820 430 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 820 400 0 0 {name=l12 lab=vss}
T {10 fins x2: gate unit, about 11% of the node at the fast end} 780 460 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=N4 model=nmos_lvt nfin=4 m=2}
C {lab_pin.sym} 1220 370 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=b1}
C {lab_pin.sym} 1220 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l16 lab=vss}
T {4 fins x2: switch, small drain cap keeps band 0 fast} 1180 460 0 0 0.15 0.15 {}
C {nfet.sym} 0 700 0 0 {name=N5 model=nmos_slvt nfin=10 m=4}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=x2}
C {lab_pin.sym} -20 700 0 1 {name=l18 lab=node}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=vss}
T {10 fins x4: gate unit, about 11% of the node at the fast end} -20 760 0 0 0.15 0.15 {}
C {nfet.sym} 400 700 0 0 {name=N6 model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 420 670 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 380 700 0 1 {name=l22 lab=b2}
C {lab_pin.sym} 420 730 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l24 lab=vss}
T {4 fins x4: switch, small drain cap keeps band 0 fast} 380 760 0 0 0.15 0.15 {}
C {nfet.sym} 800 700 0 0 {name=N7 model=nmos_slvt nfin=10 m=8}
C {lab_pin.sym} 820 670 0 0 {name=l25 lab=x3}
C {lab_pin.sym} 780 700 0 1 {name=l26 lab=node}
C {lab_pin.sym} 820 730 0 0 {name=l27 lab=x3}
C {lab_pin.sym} 820 700 0 0 {name=l28 lab=vss}
T {10 fins x8: gate unit, about 11% of the node at the fast end} 780 760 0 0 0.15 0.15 {}
C {nfet.sym} 1200 700 0 0 {name=N8 model=nmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1220 670 0 0 {name=l29 lab=x3}
C {lab_pin.sym} 1180 700 0 1 {name=l30 lab=b3}
C {lab_pin.sym} 1220 730 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l32 lab=vss}
T {4 fins x8: switch, small drain cap keeps band 0 fast} 1180 760 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=N9 model=nmos_slvt nfin=10 m=16}
C {lab_pin.sym} 20 970 0 0 {name=l33 lab=x4}
C {lab_pin.sym} -20 1000 0 1 {name=l34 lab=node}
C {lab_pin.sym} 20 1030 0 0 {name=l35 lab=x4}
C {lab_pin.sym} 20 1000 0 0 {name=l36 lab=vss}
T {10 fins x16: gate unit, about 11% of the node at the fast end} -20 1060 0 0 0.15 0.15 {}
C {nfet.sym} 400 1000 0 0 {name=N10 model=nmos_lvt nfin=4 m=16}
C {lab_pin.sym} 420 970 0 0 {name=l37 lab=x4}
C {lab_pin.sym} 380 1000 0 1 {name=l38 lab=b4}
C {lab_pin.sym} 420 1030 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l40 lab=vss}
T {4 fins x16: switch, small drain cap keeps band 0 fast} 380 1060 0 0 0.15 0.15 {}
C {res.sym} 1600 400 0 0 {name=R1 value=\{10meg*rfac\}}
C {lab_pin.sym} 1600 370 0 0 {name=lr0a lab=x0}
C {lab_pin.sym} 1600 430 0 0 {name=lr0b lab=vdd}
T {10 Mohm: holds x0 at vdd when its switch is off, 5 ns against a 0.8 ns slowest period} 1660 400 0 0 0.15 0.15 {}
C {res.sym} 1600 550 0 0 {name=R2 value=\{10meg*rfac\}}
C {lab_pin.sym} 1600 520 0 0 {name=lr1a lab=x1}
C {lab_pin.sym} 1600 580 0 0 {name=lr1b lab=vdd}
T {10 Mohm: holds x1 at vdd when its switch is off, 5 ns against a 0.8 ns slowest period} 1660 550 0 0 0.15 0.15 {}
C {res.sym} 1600 700 0 0 {name=R3 value=\{10meg*rfac\}}
C {lab_pin.sym} 1600 670 0 0 {name=lr2a lab=x2}
C {lab_pin.sym} 1600 730 0 0 {name=lr2b lab=vdd}
T {10 Mohm: holds x2 at vdd when its switch is off, 5 ns against a 0.8 ns slowest period} 1660 700 0 0 0.15 0.15 {}
C {res.sym} 1600 850 0 0 {name=R4 value=\{10meg*rfac\}}
C {lab_pin.sym} 1600 820 0 0 {name=lr3a lab=x3}
C {lab_pin.sym} 1600 880 0 0 {name=lr3b lab=vdd}
T {10 Mohm: holds x3 at vdd when its switch is off, 5 ns against a 0.8 ns slowest period} 1660 850 0 0 0.15 0.15 {}
C {res.sym} 1600 1000 0 0 {name=R5 value=\{10meg*rfac\}}
C {lab_pin.sym} 1600 970 0 0 {name=lr4a lab=x4}
C {lab_pin.sym} 1600 1030 0 0 {name=lr4b lab=vdd}
T {10 Mohm: holds x4 at vdd when its switch is off, 5 ns against a 0.8 ns slowest period} 1660 1000 0 0 0.15 0.15 {}
