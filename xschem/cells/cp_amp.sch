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
T {inp is the dummy node, inn is vctrl: out rises when inp rises} -400 320 0 0 0.25 0.25 {}
T {complementary input pairs, symmetric mirrors to one output} -400 350 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 fin: enable inverter} -40 50 0 0 0.15 0.15 {}
C {pfet.sym} 360 0 0 0 {name=N2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {same reason as the device to the left} 320 50 0 0 0.15 0.15 {}
C {nfet.sym} 720 0 0 0 {name=N3 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=pbm}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {16 fins 2-stack: 8 uA from the 20-fin diode} 680 50 0 0 0.15 0.15 {}
C {nfet.sym} 1080 0 0 0 {name=N4 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=pbm}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {same reason as the device to the left} 1040 50 0 0 0.15 0.15 {}
C {pfet.sym} 1440 0 0 0 {name=N5 model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=pbt}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {16 fins 2-stack: PMOS bias diode} 1400 50 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N6 model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=pbt}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {same reason as the device to the left} 1760 50 0 0 0.15 0.15 {}
C {nfet.sym} 2160 0 0 0 {name=N7 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=tn}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 2180 30 0 0 {name=l27 lab=tnm}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=vss}
T {16 fins 2-stack: 8 uA tail} 2120 50 0 0 0.15 0.15 {}
C {nfet.sym} 2520 0 0 0 {name=N8 model=nmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=tnm}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 2540 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=vss}
T {same reason as the device to the left} 2480 50 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=N9 model=nmos_slvt nfin=16 m=8}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=an}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=anm}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
T {16 fins x8 2-stack: offset under 2 mV} -40 290 0 0 0.15 0.15 {}
C {nfet.sym} 360 240 0 0 {name=N10 model=nmos_slvt nfin=16 m=8}
C {lab_pin.sym} 380 210 0 0 {name=l37 lab=anm}
C {lab_pin.sym} 340 240 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 380 270 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 380 240 0 0 {name=l40 lab=vss}
T {same reason as the device to the left} 320 290 0 0 0.15 0.15 {}
C {nfet.sym} 720 240 0 0 {name=N11 model=nmos_slvt nfin=16 m=8}
C {lab_pin.sym} 740 210 0 0 {name=l41 lab=bn}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 740 270 0 0 {name=l43 lab=bnm}
C {lab_pin.sym} 740 240 0 0 {name=l44 lab=vss}
T {16 fins x8 2-stack: matches the inp side} 680 290 0 0 0.15 0.15 {}
C {nfet.sym} 1080 240 0 0 {name=N12 model=nmos_slvt nfin=16 m=8}
C {lab_pin.sym} 1100 210 0 0 {name=l45 lab=bnm}
C {lab_pin.sym} 1060 240 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1100 270 0 0 {name=l47 lab=tn}
C {lab_pin.sym} 1100 240 0 0 {name=l48 lab=vss}
T {same reason as the device to the left} 1040 290 0 0 0.15 0.15 {}
C {pfet.sym} 1440 240 0 0 {name=N13 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1460 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1460 270 0 0 {name=l51 lab=anl}
C {lab_pin.sym} 1460 240 0 0 {name=l52 lab=vdd}
T {16 fins x4 2-stack: diode, mirror offset under the pair} 1400 290 0 0 0.15 0.15 {}
C {pfet.sym} 1800 240 0 0 {name=N14 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1820 210 0 0 {name=l53 lab=anl}
C {lab_pin.sym} 1780 240 0 0 {name=l54 lab=an}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=an}
C {lab_pin.sym} 1820 240 0 0 {name=l56 lab=vdd}
T {same reason as the device to the left} 1760 290 0 0 0.15 0.15 {}
C {pfet.sym} 2160 240 0 0 {name=N15 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2180 210 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2140 240 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 2180 270 0 0 {name=l59 lab=bnl}
C {lab_pin.sym} 2180 240 0 0 {name=l60 lab=vdd}
T {16 fins x4 2-stack: diode} 2120 290 0 0 0.15 0.15 {}
C {pfet.sym} 2520 240 0 0 {name=N16 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2540 210 0 0 {name=l61 lab=bnl}
C {lab_pin.sym} 2500 240 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 2540 270 0 0 {name=l63 lab=bn}
C {lab_pin.sym} 2540 240 0 0 {name=l64 lab=vdd}
T {same reason as the device to the left} 2480 290 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=N17 model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=tpm}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=vdd}
T {16 fins 2-stack: 8 uA tail} -40 530 0 0 0.15 0.15 {}
C {pfet.sym} 360 480 0 0 {name=N18 model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 380 450 0 0 {name=l69 lab=tpm}
C {lab_pin.sym} 340 480 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 380 510 0 0 {name=l71 lab=tp}
C {lab_pin.sym} 380 480 0 0 {name=l72 lab=vdd}
T {same reason as the device to the left} 320 530 0 0 0.15 0.15 {}
C {pfet.sym} 720 480 0 0 {name=N19 model=pmos_slvt nfin=16 m=8}
C {lab_pin.sym} 740 450 0 0 {name=l73 lab=tp}
C {lab_pin.sym} 700 480 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 740 510 0 0 {name=l75 lab=apm}
C {lab_pin.sym} 740 480 0 0 {name=l76 lab=vdd}
T {16 fins x8 2-stack: offset under 2 mV} 680 530 0 0 0.15 0.15 {}
C {pfet.sym} 1080 480 0 0 {name=N20 model=pmos_slvt nfin=16 m=8}
C {lab_pin.sym} 1100 450 0 0 {name=l77 lab=apm}
C {lab_pin.sym} 1060 480 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 1100 510 0 0 {name=l79 lab=ap}
C {lab_pin.sym} 1100 480 0 0 {name=l80 lab=vdd}
T {same reason as the device to the left} 1040 530 0 0 0.15 0.15 {}
C {pfet.sym} 1440 480 0 0 {name=N21 model=pmos_slvt nfin=16 m=8}
C {lab_pin.sym} 1460 450 0 0 {name=l81 lab=tp}
C {lab_pin.sym} 1420 480 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 1460 510 0 0 {name=l83 lab=bpm}
C {lab_pin.sym} 1460 480 0 0 {name=l84 lab=vdd}
T {16 fins x8 2-stack: matches the inp side} 1400 530 0 0 0.15 0.15 {}
C {pfet.sym} 1800 480 0 0 {name=N22 model=pmos_slvt nfin=16 m=8}
C {lab_pin.sym} 1820 450 0 0 {name=l85 lab=bpm}
C {lab_pin.sym} 1780 480 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 1820 510 0 0 {name=l87 lab=bp}
C {lab_pin.sym} 1820 480 0 0 {name=l88 lab=vdd}
T {same reason as the device to the left} 1760 530 0 0 0.15 0.15 {}
C {nfet.sym} 2160 480 0 0 {name=N23 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2180 450 0 0 {name=l89 lab=ap}
C {lab_pin.sym} 2140 480 0 0 {name=l90 lab=ap}
C {lab_pin.sym} 2180 510 0 0 {name=l91 lab=apl}
C {lab_pin.sym} 2180 480 0 0 {name=l92 lab=vss}
T {16 fins x4 2-stack: diode} 2120 530 0 0 0.15 0.15 {}
C {nfet.sym} 2520 480 0 0 {name=N24 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2540 450 0 0 {name=l93 lab=apl}
C {lab_pin.sym} 2500 480 0 0 {name=l94 lab=ap}
C {lab_pin.sym} 2540 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2540 480 0 0 {name=l96 lab=vss}
T {same reason as the device to the left} 2480 530 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=N25 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=bp}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=bp}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=bpl}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
T {16 fins x4 2-stack: diode} -40 770 0 0 0.15 0.15 {}
C {nfet.sym} 360 720 0 0 {name=N26 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 380 690 0 0 {name=l101 lab=bpl}
C {lab_pin.sym} 340 720 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 380 750 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=l104 lab=vss}
T {same reason as the device to the left} 320 770 0 0 0.15 0.15 {}
C {pfet.sym} 720 720 0 0 {name=N27 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 740 690 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 700 720 0 0 {name=l106 lab=bn}
C {lab_pin.sym} 740 750 0 0 {name=l107 lab=xnm}
C {lab_pin.sym} 740 720 0 0 {name=l108 lab=vdd}
T {16 fins x4 2-stack: copies the inn NMOS current} 680 770 0 0 0.15 0.15 {}
C {pfet.sym} 1080 720 0 0 {name=N28 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1100 690 0 0 {name=l109 lab=xnm}
C {lab_pin.sym} 1060 720 0 0 {name=l110 lab=bn}
C {lab_pin.sym} 1100 750 0 0 {name=l111 lab=xn}
C {lab_pin.sym} 1100 720 0 0 {name=l112 lab=vdd}
T {same reason as the device to the left} 1040 770 0 0 0.15 0.15 {}
C {nfet.sym} 1440 720 0 0 {name=N29 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1460 690 0 0 {name=l113 lab=xn}
C {lab_pin.sym} 1420 720 0 0 {name=l114 lab=xn}
C {lab_pin.sym} 1460 750 0 0 {name=l115 lab=xnl}
C {lab_pin.sym} 1460 720 0 0 {name=l116 lab=vss}
T {16 fins x4 2-stack: diode} 1400 770 0 0 0.15 0.15 {}
C {nfet.sym} 1800 720 0 0 {name=N30 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1820 690 0 0 {name=l117 lab=xnl}
C {lab_pin.sym} 1780 720 0 0 {name=l118 lab=xn}
C {lab_pin.sym} 1820 750 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=l120 lab=vss}
T {same reason as the device to the left} 1760 770 0 0 0.15 0.15 {}
C {nfet.sym} 2160 720 0 0 {name=N31 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2180 690 0 0 {name=l121 lab=xp}
C {lab_pin.sym} 2140 720 0 0 {name=l122 lab=bp}
C {lab_pin.sym} 2180 750 0 0 {name=l123 lab=xpm}
C {lab_pin.sym} 2180 720 0 0 {name=l124 lab=vss}
T {16 fins x4 2-stack: copies the inn PMOS current} 2120 770 0 0 0.15 0.15 {}
C {nfet.sym} 2520 720 0 0 {name=N32 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2540 690 0 0 {name=l125 lab=xpm}
C {lab_pin.sym} 2500 720 0 0 {name=l126 lab=bp}
C {lab_pin.sym} 2540 750 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2540 720 0 0 {name=l128 lab=vss}
T {same reason as the device to the left} 2480 770 0 0 0.15 0.15 {}
C {pfet.sym} 0 960 0 0 {name=N33 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 20 930 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l130 lab=xp}
C {lab_pin.sym} 20 990 0 0 {name=l131 lab=xpl}
C {lab_pin.sym} 20 960 0 0 {name=l132 lab=vdd}
T {16 fins x4 2-stack: diode} -40 1010 0 0 0.15 0.15 {}
C {pfet.sym} 360 960 0 0 {name=N34 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 380 930 0 0 {name=l133 lab=xpl}
C {lab_pin.sym} 340 960 0 0 {name=l134 lab=xp}
C {lab_pin.sym} 380 990 0 0 {name=l135 lab=xp}
C {lab_pin.sym} 380 960 0 0 {name=l136 lab=vdd}
T {same reason as the device to the left} 320 1010 0 0 0.15 0.15 {}
C {pfet.sym} 720 960 0 0 {name=N35 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 740 930 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 700 960 0 0 {name=l138 lab=an}
C {lab_pin.sym} 740 990 0 0 {name=l139 lab=o1}
C {lab_pin.sym} 740 960 0 0 {name=l140 lab=vdd}
T {16 fins x4 2-stack: sources the inp NMOS current} 680 1010 0 0 0.15 0.15 {}
C {pfet.sym} 1080 960 0 0 {name=N36 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1100 930 0 0 {name=l141 lab=o1}
C {lab_pin.sym} 1060 960 0 0 {name=l142 lab=an}
C {lab_pin.sym} 1100 990 0 0 {name=l143 lab=out}
C {lab_pin.sym} 1100 960 0 0 {name=l144 lab=vdd}
T {same reason as the device to the left} 1040 1010 0 0 0.15 0.15 {}
C {nfet.sym} 1440 960 0 0 {name=N37 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1460 930 0 0 {name=l145 lab=out}
C {lab_pin.sym} 1420 960 0 0 {name=l146 lab=xn}
C {lab_pin.sym} 1460 990 0 0 {name=l147 lab=o2}
C {lab_pin.sym} 1460 960 0 0 {name=l148 lab=vss}
T {16 fins x4 2-stack: sinks the inn NMOS current} 1400 1010 0 0 0.15 0.15 {}
C {nfet.sym} 1800 960 0 0 {name=N38 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1820 930 0 0 {name=l149 lab=o2}
C {lab_pin.sym} 1780 960 0 0 {name=l150 lab=xn}
C {lab_pin.sym} 1820 990 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 960 0 0 {name=l152 lab=vss}
T {same reason as the device to the left} 1760 1010 0 0 0.15 0.15 {}
C {pfet.sym} 2160 960 0 0 {name=N39 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2180 930 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2140 960 0 0 {name=l154 lab=xp}
C {lab_pin.sym} 2180 990 0 0 {name=l155 lab=o3}
C {lab_pin.sym} 2180 960 0 0 {name=l156 lab=vdd}
T {16 fins x4 2-stack: sources the inn PMOS current} 2120 1010 0 0 0.15 0.15 {}
C {pfet.sym} 2520 960 0 0 {name=N40 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2540 930 0 0 {name=l157 lab=o3}
C {lab_pin.sym} 2500 960 0 0 {name=l158 lab=xp}
C {lab_pin.sym} 2540 990 0 0 {name=l159 lab=out}
C {lab_pin.sym} 2540 960 0 0 {name=l160 lab=vdd}
T {same reason as the device to the left} 2480 1010 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N41 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=ap}
C {lab_pin.sym} 20 1230 0 0 {name=l163 lab=o4}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
T {16 fins x4 2-stack: sinks the inp PMOS current} -40 1250 0 0 0.15 0.15 {}
C {nfet.sym} 360 1200 0 0 {name=N42 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 380 1170 0 0 {name=l165 lab=o4}
C {lab_pin.sym} 340 1200 0 0 {name=l166 lab=ap}
C {lab_pin.sym} 380 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l168 lab=vss}
T {same reason as the device to the left} 320 1250 0 0 0.15 0.15 {}
C {pfet.sym} 720 1200 0 0 {name=N43 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 740 1170 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l170 lab=en}
C {lab_pin.sym} 740 1230 0 0 {name=l171 lab=pb}
C {lab_pin.sym} 740 1200 0 0 {name=l172 lab=vdd}
T {2 fins: PMOS tail off while disabled} 680 1250 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1200 0 0 {name=N44 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l174 lab=en}
C {lab_pin.sym} 1100 1230 0 0 {name=l175 lab=out}
C {lab_pin.sym} 1100 1200 0 0 {name=l176 lab=vdd}
T {2 fins: out at vdd turns the up source off} 1040 1250 0 0 0.15 0.15 {}
