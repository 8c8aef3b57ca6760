v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -200 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in}
C {opin.sym} -200 80 0 0 {name=p3 lab=op}
C {opin.sym} -200 120 0 0 {name=p4 lab=on}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vring}
C {ipin.sym} -200 200 0 0 {name=p6 lab=hold}
C {ipin.sym} -200 240 0 0 {name=p7 lab=clearp}
C {ipin.sym} -200 280 0 0 {name=p8 lab=clearn}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N1 model=nmos_lvt nfin=16 m=10}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=on}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=ip}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {160 fins lvt: the ring current at a 0.43 V supply at ss} -20 460 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=N2 model=pmos_lvt nfin=16 m=10}
C {lab_pin.sym} 420 370 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=ip}
C {lab_pin.sym} 420 430 0 0 {name=l7 lab=on}
C {lab_pin.sym} 420 400 0 0 {name=l8 lab=vring}
T {160 fins lvt: the ring current at a 0.43 V supply at ss} 380 460 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=N3 model=nmos_lvt nfin=16 m=10}
C {lab_pin.sym} 820 370 0 0 {name=l9 lab=op}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=in}
C {lab_pin.sym} 820 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l12 lab=vss}
T {160 fins lvt: the ring current at a 0.43 V supply at ss} 780 460 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=N4 model=pmos_lvt nfin=16 m=10}
C {lab_pin.sym} 1220 370 0 0 {name=l13 lab=vring}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=in}
C {lab_pin.sym} 1220 430 0 0 {name=l15 lab=op}
C {lab_pin.sym} 1220 400 0 0 {name=l16 lab=vring}
T {160 fins lvt: the ring current at a 0.43 V supply at ss} 1180 460 0 0 0.15 0.15 {}
C {nfet.sym} 0 700 0 0 {name=N5 model=nmos_lvt nfin=16 m=5}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=on}
C {lab_pin.sym} -20 700 0 1 {name=l18 lab=op}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=vss}
T {80 fins: latch at half the main inverter} -20 760 0 0 0.15 0.15 {}
C {pfet.sym} 400 700 0 0 {name=N6 model=pmos_lvt nfin=16 m=5}
C {lab_pin.sym} 420 670 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 380 700 0 1 {name=l22 lab=op}
C {lab_pin.sym} 420 730 0 0 {name=l23 lab=on}
C {lab_pin.sym} 420 700 0 0 {name=l24 lab=vring}
T {80 fins: latch at half the main inverter} 380 760 0 0 0.15 0.15 {}
C {nfet.sym} 800 700 0 0 {name=N7 model=nmos_lvt nfin=16 m=5}
C {lab_pin.sym} 820 670 0 0 {name=l25 lab=op}
C {lab_pin.sym} 780 700 0 1 {name=l26 lab=on}
C {lab_pin.sym} 820 730 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l28 lab=vss}
T {80 fins: latch at half the main inverter} 780 760 0 0 0.15 0.15 {}
C {pfet.sym} 1200 700 0 0 {name=N8 model=pmos_lvt nfin=16 m=5}
C {lab_pin.sym} 1220 670 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 1180 700 0 1 {name=l30 lab=on}
C {lab_pin.sym} 1220 730 0 0 {name=l31 lab=op}
C {lab_pin.sym} 1220 700 0 0 {name=l32 lab=vring}
T {80 fins: latch at half the main inverter} 1180 760 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=N9 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 1000 0 1 {name=l34 lab=hold}
C {lab_pin.sym} 20 1030 0 0 {name=l35 lab=on}
C {lab_pin.sym} 20 1000 0 0 {name=l36 lab=vdd}
T {1 fin: pulls on up while hold is low} -20 1060 0 0 0.15 0.15 {}
C {pfet.sym} 400 1000 0 0 {name=N10 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 420 970 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 1000 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 420 1030 0 0 {name=l39 lab=op}
C {lab_pin.sym} 420 1000 0 0 {name=l40 lab=vdd}
T {1 fin, always off: matches the hold's load on op} 380 1060 0 0 0.15 0.15 {}
C {nfet.sym} 800 1000 0 0 {name=N11 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 820 970 0 0 {name=l41 lab=op}
C {lab_pin.sym} 780 1000 0 1 {name=l42 lab=clearp}
C {lab_pin.sym} 820 1030 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l44 lab=vss}
T {1 fin: clears op while disabled, so no node floats} 780 1060 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1000 0 0 {name=N12 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1220 970 0 0 {name=l45 lab=on}
C {lab_pin.sym} 1180 1000 0 1 {name=l46 lab=clearn}
C {lab_pin.sym} 1220 1030 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l48 lab=vss}
T {1 fin: clears on while disabled, off where on is held} 1180 1060 0 0 0.15 0.15 {}
