v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {inp is the dummy node, inn is vctrl: out rises when inp rises} -400 360 0 0 0.25 0.25 {}
T {complementary pairs; the inn PMOS current is folded into the NMOS pair's load diode} -400 390 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pbm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {16 fins x32 2-stack: 16 uA into the PMOS bias diode} -40 50 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=N2 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=pbm}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {same reason as the device to the left} 320 50 0 0 0.15 0.15 {}
C {pfet.sym} 720 0 0 0 {name=N3 model=pmos_lvt nfin=16 m=16}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=pbt}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {16 fins x16 2-stack: PMOS bias diode} 680 50 0 0 0.15 0.15 {}
C {pfet.sym} 1080 0 0 0 {name=N4 model=pmos_lvt nfin=16 m=16}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=pbt}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {same reason as the device to the left} 1040 50 0 0 0.15 0.15 {}
C {nfet.sym} 1440 0 0 0 {name=N5 model=nmos_lvt nfin=16 m=64}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=tn}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=tnm}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {16 fins x64 2-stack: 32 uA tail} 1400 50 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N6 model=nmos_lvt nfin=16 m=64}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=tnm}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {same reason as the device to the left} 1760 50 0 0 0.15 0.15 {}
C {nfet.sym} 2160 0 0 0 {name=N7 model=nmos_rvt nfin=16 m=64}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=an}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 2180 30 0 0 {name=l27 lab=anm}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=vss}
T {16 fins x64 2-stack rvt: 0.44 mV sigma a side, rvt keeps the tail below out at vctrl 0.5 V} 2120 50 0 0 0.15 0.15 {}
C {nfet.sym} 2520 0 0 0 {name=N8 model=nmos_rvt nfin=16 m=64}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=anm}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 2540 30 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=vss}
T {same reason as the device to the left} 2480 50 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=N9 model=nmos_rvt nfin=16 m=64}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=out}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=bnm}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
T {16 fins x64 2-stack rvt: matches the inp side} -40 290 0 0 0.15 0.15 {}
C {nfet.sym} 360 240 0 0 {name=N10 model=nmos_rvt nfin=16 m=64}
C {lab_pin.sym} 380 210 0 0 {name=l37 lab=bnm}
C {lab_pin.sym} 340 240 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 380 270 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 380 240 0 0 {name=l40 lab=vss}
T {same reason as the device to the left} 320 290 0 0 0.15 0.15 {}
C {pfet.sym} 720 240 0 0 {name=N11 model=pmos_lvt nfin=16 m=32}
C {lab_pin.sym} 740 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=an}
C {lab_pin.sym} 740 270 0 0 {name=l43 lab=anl}
C {lab_pin.sym} 740 240 0 0 {name=l44 lab=vdd}
T {16 fins x32 2-stack: load diode at the up sources' current a fin, so an sits near vgp} 680 290 0 0 0.15 0.15 {}
C {pfet.sym} 1080 240 0 0 {name=N12 model=pmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1100 210 0 0 {name=l45 lab=anl}
C {lab_pin.sym} 1060 240 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1100 270 0 0 {name=l47 lab=an}
C {lab_pin.sym} 1100 240 0 0 {name=l48 lab=vdd}
T {same reason as the device to the left} 1040 290 0 0 0.15 0.15 {}
C {pfet.sym} 1440 240 0 0 {name=N13 model=pmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1460 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1460 270 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 1460 240 0 0 {name=l52 lab=vdd}
T {16 fins x32 2-stack: copies the load diode to the output} 1400 290 0 0 0.15 0.15 {}
C {pfet.sym} 1800 240 0 0 {name=N14 model=pmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1820 210 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 1780 240 0 0 {name=l54 lab=an}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1820 240 0 0 {name=l56 lab=vdd}
T {same reason as the device to the left} 1760 290 0 0 0.15 0.15 {}
C {pfet.sym} 2160 240 0 0 {name=N15 model=pmos_lvt nfin=16 m=32}
C {lab_pin.sym} 2180 210 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2140 240 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 2180 270 0 0 {name=l59 lab=tpm}
C {lab_pin.sym} 2180 240 0 0 {name=l60 lab=vdd}
T {16 fins x32 2-stack: 32 uA tail, twice the bias diode} 2120 290 0 0 0.15 0.15 {}
C {pfet.sym} 2520 240 0 0 {name=N16 model=pmos_lvt nfin=16 m=32}
C {lab_pin.sym} 2540 210 0 0 {name=l61 lab=tpm}
C {lab_pin.sym} 2500 240 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 2540 270 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 2540 240 0 0 {name=l64 lab=vdd}
T {same reason as the device to the left} 2480 290 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=N17 model=pmos_slvt nfin=16 m=64}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=tp}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=apm}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=vdd}
T {16 fins x64 2-stack slvt: 0.44 mV sigma a side, works down to vctrl 0.2 V} -40 530 0 0 0.15 0.15 {}
C {pfet.sym} 360 480 0 0 {name=N18 model=pmos_slvt nfin=16 m=64}
C {lab_pin.sym} 380 450 0 0 {name=l69 lab=apm}
C {lab_pin.sym} 340 480 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 380 510 0 0 {name=l71 lab=ap}
C {lab_pin.sym} 380 480 0 0 {name=l72 lab=vdd}
T {same reason as the device to the left} 320 530 0 0 0.15 0.15 {}
C {pfet.sym} 720 480 0 0 {name=N19 model=pmos_slvt nfin=16 m=64}
C {lab_pin.sym} 740 450 0 0 {name=l73 lab=tp}
C {lab_pin.sym} 700 480 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 740 510 0 0 {name=l75 lab=bpm}
C {lab_pin.sym} 740 480 0 0 {name=l76 lab=vdd}
T {16 fins x64 2-stack slvt: matches the inp side} 680 530 0 0 0.15 0.15 {}
C {pfet.sym} 1080 480 0 0 {name=N20 model=pmos_slvt nfin=16 m=64}
C {lab_pin.sym} 1100 450 0 0 {name=l77 lab=bpm}
C {lab_pin.sym} 1060 480 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 1100 510 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 1100 480 0 0 {name=l80 lab=vdd}
T {same reason as the device to the left} 1040 530 0 0 0.15 0.15 {}
C {nfet.sym} 1440 480 0 0 {name=N21 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1460 450 0 0 {name=l81 lab=ap}
C {lab_pin.sym} 1420 480 0 0 {name=l82 lab=ap}
C {lab_pin.sym} 1460 510 0 0 {name=l83 lab=apl}
C {lab_pin.sym} 1460 480 0 0 {name=l84 lab=vss}
T {16 fins x32 2-stack: diode of the inp PMOS current} 1400 530 0 0 0.15 0.15 {}
C {nfet.sym} 1800 480 0 0 {name=N22 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1820 450 0 0 {name=l85 lab=apl}
C {lab_pin.sym} 1780 480 0 0 {name=l86 lab=ap}
C {lab_pin.sym} 1820 510 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l88 lab=vss}
T {same reason as the device to the left} 1760 530 0 0 0.15 0.15 {}
C {nfet.sym} 2160 480 0 0 {name=N23 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 2180 450 0 0 {name=l89 lab=out}
C {lab_pin.sym} 2140 480 0 0 {name=l90 lab=ap}
C {lab_pin.sym} 2180 510 0 0 {name=l91 lab=o2}
C {lab_pin.sym} 2180 480 0 0 {name=l92 lab=vss}
T {16 fins x32 2-stack: sinks the inp PMOS current from the output} 2120 530 0 0 0.15 0.15 {}
C {nfet.sym} 2520 480 0 0 {name=N24 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 2540 450 0 0 {name=l93 lab=o2}
C {lab_pin.sym} 2500 480 0 0 {name=l94 lab=ap}
C {lab_pin.sym} 2540 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2540 480 0 0 {name=l96 lab=vss}
T {same reason as the device to the left} 2480 530 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=N25 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=bp}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=bp}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=bpl}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
T {16 fins x32 2-stack: diode of the inn PMOS current} -40 770 0 0 0.15 0.15 {}
C {nfet.sym} 360 720 0 0 {name=N26 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 380 690 0 0 {name=l101 lab=bpl}
C {lab_pin.sym} 340 720 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 380 750 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=l104 lab=vss}
T {same reason as the device to the left} 320 770 0 0 0.15 0.15 {}
C {nfet.sym} 720 720 0 0 {name=N27 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 740 690 0 0 {name=l105 lab=an}
C {lab_pin.sym} 700 720 0 0 {name=l106 lab=bp}
C {lab_pin.sym} 740 750 0 0 {name=l107 lab=o3}
C {lab_pin.sym} 740 720 0 0 {name=l108 lab=vss}
T {16 fins x32 2-stack: adds the inn PMOS current to the load diode, drain near out as N23's} 680 770 0 0 0.15 0.15 {}
C {nfet.sym} 1080 720 0 0 {name=N28 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1100 690 0 0 {name=l109 lab=o3}
C {lab_pin.sym} 1060 720 0 0 {name=l110 lab=bp}
C {lab_pin.sym} 1100 750 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l112 lab=vss}
T {same reason as the device to the left} 1040 770 0 0 0.15 0.15 {}
C {pfet.sym} 1440 720 0 0 {name=N29 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1460 690 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1460 750 0 0 {name=l115 lab=pb}
C {lab_pin.sym} 1460 720 0 0 {name=l116 lab=vdd}
T {2 fins: PMOS tail off while disabled} 1400 770 0 0 0.15 0.15 {}
