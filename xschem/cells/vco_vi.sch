v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -200 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {opin.sym} -200 80 0 0 {name=p3 lab=vring}
C {opin.sym} -200 120 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N1 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {2 fins: enable inverter, also drives the ring's clears} -20 460 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=N2 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 420 400 0 0 {name=l8 lab=vdd}
T {2 fins: enable inverter, also drives the ring's clears} 380 460 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=N3 model=nmos_slvt nfin=7 m=8}
C {lab_pin.sym} 820 370 0 0 {name=l9 lab=dio}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=vctrl}
C {lab_pin.sym} 820 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 400 0 0 {name=l12 lab=vss}
T {56 fins slvt: rising half of the gain, strongest at the top of the range} 780 460 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=N4 model=nmos_lvt nfin=6 m=11}
C {lab_pin.sym} 1220 370 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l16 lab=vss}
T {66 fins: enable, and degeneration that holds N3's gain down at the top of the range} 1180 460 0 0 0.15 0.15 {}
C {pfet.sym} 0 700 0 0 {name=N5 model=pmos_slvt nfin=16 m=21}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 700 0 1 {name=l18 lab=dio}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=dio}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=vdd}
T {336 fins: mirror input at ratio 0.76, because the noise of N3 to N5 reaches the ring current in proportion to the ratio} -20 760 0 0 0.15 0.15 {}
C {pfet.sym} 400 700 0 0 {name=N6 model=pmos_slvt nfin=16 m=16}
C {lab_pin.sym} 420 670 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 700 0 1 {name=l22 lab=dio}
C {lab_pin.sym} 420 730 0 0 {name=l23 lab=vring}
C {lab_pin.sym} 420 700 0 0 {name=l24 lab=vdd}
T {256 fins: controlled share, saturated with 0.2 V at ss} 380 760 0 0 0.15 0.15 {}
C {pfet.sym} 800 700 0 0 {name=N7 model=pmos_slvt nfin=16 m=48}
C {lab_pin.sym} 820 670 0 0 {name=l25 lab=pbm}
C {lab_pin.sym} 780 700 0 1 {name=l26 lab=pb}
C {lab_pin.sym} 820 730 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 820 700 0 0 {name=l28 lab=vdd}
T {768 fins, with N14 a 40 nm diode: fixed-share mirror input at ratio 0.67, so that its own noise and the reference's reach the ring at two thirds} 780 760 0 0 0.15 0.15 {}
C {nfet.sym} 1200 700 0 0 {name=N8 model=nmos_sram nfin=3 m=108}
C {lab_pin.sym} 1220 670 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1180 700 0 1 {name=l30 lab=en}
C {lab_pin.sym} 1220 730 0 0 {name=l31 lab=ref1}
C {lab_pin.sym} 1220 700 0 0 {name=l32 lab=vss}
T {324 fins sram, with N15 and N16 a 60 nm reference: long against flicker} 1180 760 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=N9 model=pmos_slvt nfin=16 m=32}
C {lab_pin.sym} 20 970 0 0 {name=l33 lab=pbo}
C {lab_pin.sym} -20 1000 0 1 {name=l34 lab=pb}
C {lab_pin.sym} 20 1030 0 0 {name=l35 lab=vring}
C {lab_pin.sym} 20 1000 0 0 {name=l36 lab=vdd}
T {512 fins, with N17 a 40 nm source: fixed share, saturated with 0.2 V at ss} -20 1060 0 0 0.15 0.15 {}
C {nfet.sym} 400 1000 0 0 {name=N10 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 420 970 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 380 1000 0 1 {name=l38 lab=enb}
C {lab_pin.sym} 420 1030 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l40 lab=vss}
T {2 fins: empties the ring supply while disabled, against the sources' leakage} 380 1060 0 0 0.15 0.15 {}
C {pfet.sym} 800 1000 0 0 {name=N11 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 820 970 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 1000 0 1 {name=l42 lab=en}
C {lab_pin.sym} 820 1030 0 0 {name=l43 lab=dio}
C {lab_pin.sym} 820 1000 0 0 {name=l44 lab=vdd}
T {1 fin: holds the mirror off while disabled} 780 1060 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1000 0 0 {name=N12 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1220 970 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 1000 0 1 {name=l46 lab=en}
C {lab_pin.sym} 1220 1030 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 1220 1000 0 0 {name=l48 lab=vdd}
T {1 fin: holds the fixed share off while disabled} 1180 1060 0 0 0.15 0.15 {}
C {pfet.sym} 0 1300 0 0 {name=N13 model=pmos_slvt nfin=20 m=1}
C {lab_pin.sym} 20 1270 0 0 {name=l49 lab=cp1}
C {lab_pin.sym} -20 1300 0 1 {name=l50 lab=vctrl}
C {lab_pin.sym} 20 1330 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 20 1300 0 0 {name=l52 lab=vdd}
T {20 fins, with N18 a 40 nm source: falling half of the gain, strongest at the bottom of the range, where N3 is below its threshold at ss and -20 C} -20 1360 0 0 0.15 0.15 {}
C {pfet.sym} 400 1300 0 0 {name=N14 model=pmos_slvt nfin=16 m=48}
C {lab_pin.sym} 420 1270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 1300 0 1 {name=l54 lab=pb}
C {lab_pin.sym} 420 1330 0 0 {name=l55 lab=pbm}
C {lab_pin.sym} 420 1300 0 0 {name=l56 lab=vdd}
T {768 fins: upper half of the diode N7} 380 1360 0 0 0.15 0.15 {}
C {nfet.sym} 800 1300 0 0 {name=N15 model=nmos_sram nfin=3 m=108}
C {lab_pin.sym} 820 1270 0 0 {name=l57 lab=ref1}
C {lab_pin.sym} 780 1300 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 820 1330 0 0 {name=l59 lab=ref2}
C {lab_pin.sym} 820 1300 0 0 {name=l60 lab=vss}
T {324 fins sram: middle of the reference N8, gate at vdd so that its nodes stay defined while disabled} 780 1360 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1300 0 0 {name=N16 model=nmos_sram nfin=3 m=108}
C {lab_pin.sym} 1220 1270 0 0 {name=l61 lab=ref2}
C {lab_pin.sym} 1180 1300 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 1330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l64 lab=vss}
T {324 fins sram: bottom of the reference N8, gate at vdd like N15} 1180 1360 0 0 0.15 0.15 {}
C {pfet.sym} 0 1600 0 0 {name=N17 model=pmos_slvt nfin=16 m=32}
C {lab_pin.sym} 20 1570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1600 0 1 {name=l66 lab=pb}
C {lab_pin.sym} 20 1630 0 0 {name=l67 lab=pbo}
C {lab_pin.sym} 20 1600 0 0 {name=l68 lab=vdd}
T {512 fins: upper half of the source N9} -20 1660 0 0 0.15 0.15 {}
C {pfet.sym} 400 1600 0 0 {name=N18 model=pmos_slvt nfin=20 m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 1600 0 1 {name=l70 lab=vctrl}
C {lab_pin.sym} 420 1630 0 0 {name=l71 lab=cp1}
C {lab_pin.sym} 420 1600 0 0 {name=l72 lab=vdd}
T {20 fins: upper half of N13} 380 1660 0 0 0.15 0.15 {}
