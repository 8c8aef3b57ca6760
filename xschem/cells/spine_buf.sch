v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {opin.sym} -200 80 0 0 {name=p3 lab=div}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N1 model=nmos_slvt nfin=16 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=tap}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {16 fins slvt against 16 fins rvt: switches near half the ring swing; 16 fins halve the offset of the 4-fin tap, which set the phase spacing error} -20 460 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=N2 model=pmos_rvt nfin=16 m=1}
C {lab_pin.sym} 420 430 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=in}
C {lab_pin.sym} 420 370 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l8 lab=vdd}
T {16 fins rvt: as strong as the pull-down; a 3:1 tap stopped the operating point of the top from converging} 380 460 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=N3 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=tap}
C {lab_pin.sym} 820 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l12 lab=vss}
T {16 fins lvt: as large as the tap, because at 3 and 5 fins its offset on the tap's edge added 0.5 to 1.9 ps at ss; lvt has more overdrive at ss than rvt, so an offset moves the delay less} 780 460 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=N4 model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 1220 430 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=tap}
C {lab_pin.sym} 1220 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l16 lab=vdd}
T {16 fins lvt: as large as the tap, because at 3 and 5 fins its offset on the tap's edge added 0.5 to 1.9 ps at ss; lvt has more overdrive at ss than rvt, so an offset moves the delay less} 1180 460 0 0 0.15 0.15 {}
C {nfet.sym} 0 700 0 0 {name=N5 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=s2}
C {lab_pin.sym} -20 700 0 1 {name=l18 lab=s1}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=vss}
T {24 fins lvt: fanout 1.5} -20 760 0 0 0.15 0.15 {}
C {pfet.sym} 400 700 0 0 {name=N6 model=pmos_lvt nfin=24 m=1}
C {lab_pin.sym} 420 730 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 380 700 0 1 {name=l22 lab=s1}
C {lab_pin.sym} 420 670 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l24 lab=vdd}
T {24 fins lvt: fanout 1.5} 380 760 0 0 0.15 0.15 {}
C {nfet.sym} 800 700 0 0 {name=N7 model=nmos_lvt nfin=36 m=1}
C {lab_pin.sym} 820 670 0 0 {name=l25 lab=out}
C {lab_pin.sym} 780 700 0 1 {name=l26 lab=s2}
C {lab_pin.sym} 820 730 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l28 lab=vss}
T {36 fins lvt: drives 22 fF of lane load} 780 760 0 0 0.15 0.15 {}
C {pfet.sym} 1200 700 0 0 {name=N8 model=pmos_lvt nfin=36 m=1}
C {lab_pin.sym} 1220 730 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1180 700 0 1 {name=l30 lab=s2}
C {lab_pin.sym} 1220 670 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l32 lab=vdd}
T {36 fins lvt: drives 22 fF of lane load} 1180 760 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=N9 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l33 lab=div}
C {lab_pin.sym} -20 1000 0 1 {name=l34 lab=tap}
C {lab_pin.sym} 20 1030 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l36 lab=vss}
T {2 fins: divider clock, in phase with in} -20 1060 0 0 0.15 0.15 {}
C {pfet.sym} 400 1000 0 0 {name=N10 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 420 1030 0 0 {name=l37 lab=div}
C {lab_pin.sym} 380 1000 0 1 {name=l38 lab=tap}
C {lab_pin.sym} 420 970 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l40 lab=vdd}
T {2 fins: divider clock, in phase with in} 380 1060 0 0 0.15 0.15 {}
