v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=force}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fsel1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fsel0}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {force holds vctrl at 0.36, 0.50 or 0.64 of vdd (fsel 00, 01 or 11, 10)} -400 280 0 0 0.25 0.25 {}
T {the ladder draws 120 uA while force is high, and only the header's leakage otherwise} -400 310 0 0 0.25 0.25 {}
T {with force low the taps rest near vss: the PMOS switches are off by vdd - vc1, and the NMOS pairs by vc1 with their middle nodes at vdd} -400 340 0 0 0.25 0.25 {}
T {a ladder left floating rises towards vdd at ss and 105 C, and its switches then leak into vc1} -400 370 0 0 0.25 0.25 {}
T {every tap has an NMOS and a PMOS side, so that vc1 reaches it from 0 V or vdd within the 256 ns before the first search count} -400 400 0 0 0.25 0.25 {}
T {from 0 V the NMOS side has vdd of gate drive, where the PMOS side has only the tap's voltage, and from vdd the other way round} -400 430 0 0 0.25 0.25 {}
C {res.sym} 0 0 0 0 {name=R1 value=\{10k*rfac\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vc1}
T {10k: loop zero} -40 50 0 0 0.15 0.15 {}
C {cap.sym} 360 0 0 0 {name=C1 value=\{13p*cfac\}}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=vc1}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=vss}
T {13 pF: integrating capacitor} 320 50 0 0 0.15 0.15 {}
C {cap.sym} 720 0 0 0 {name=C2 value=\{0.9p*cfac\}}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=vss}
T {0.9 pF: ripple capacitor} 680 50 0 0 0.15 0.15 {}
C {nfet.sym} 1080 0 0 0 {name=N1 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l7 lab=forceb}
C {lab_pin.sym} 1060 0 0 0 {name=l8 lab=force}
C {lab_pin.sym} 1100 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=vss}
T {1 fin: decode} 1040 50 0 0 0.15 0.15 {}
C {pfet.sym} 1440 0 0 0 {name=N2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=force}
C {lab_pin.sym} 1460 30 0 0 {name=l13 lab=forceb}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=vdd}
T {same reason as the device to the left} 1400 50 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N3 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 lab=fsel1b}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=fsel1}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l18 lab=vss}
T {same reason as the device to the left} 1760 50 0 0 0.15 0.15 {}
C {pfet.sym} 2160 0 0 0 {name=N4 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l20 lab=fsel1}
C {lab_pin.sym} 2180 30 0 0 {name=l21 lab=fsel1b}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=vdd}
T {same reason as the device to the left} 2120 50 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=N5 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=fsel0b}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=fsel0}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l26 lab=vss}
T {same reason as the device to the left} -40 290 0 0 0.15 0.15 {}
C {pfet.sym} 360 240 0 0 {name=N6 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 210 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 340 240 0 0 {name=l28 lab=fsel0}
C {lab_pin.sym} 380 270 0 0 {name=l29 lab=fsel0b}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=vdd}
T {same reason as the device to the left} 320 290 0 0 0.15 0.15 {}
C {nfet.sym} 720 240 0 0 {name=N7 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 210 0 0 {name=l31 lab=slo}
C {lab_pin.sym} 700 240 0 0 {name=l32 lab=forceb}
C {lab_pin.sym} 740 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l34 lab=vss}
T {1 fin: 00 selects 0.36} 680 290 0 0 0.15 0.15 {}
C {pfet.sym} 1080 240 0 0 {name=N8 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1100 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l36 lab=forceb}
C {lab_pin.sym} 1100 270 0 0 {name=l37 lab=lo0}
C {lab_pin.sym} 1100 240 0 0 {name=l38 lab=vdd}
T {same reason as the device to the left} 1040 290 0 0 0.15 0.15 {}
C {nfet.sym} 1440 240 0 0 {name=N9 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 210 0 0 {name=l39 lab=slo}
C {lab_pin.sym} 1420 240 0 0 {name=l40 lab=fsel1}
C {lab_pin.sym} 1460 270 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l42 lab=vss}
T {same reason as the device to the left} 1400 290 0 0 0.15 0.15 {}
C {pfet.sym} 1800 240 0 0 {name=N10 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 210 0 0 {name=l43 lab=lo0}
C {lab_pin.sym} 1780 240 0 0 {name=l44 lab=fsel1}
C {lab_pin.sym} 1820 270 0 0 {name=l45 lab=lo1}
C {lab_pin.sym} 1820 240 0 0 {name=l46 lab=vdd}
T {same reason as the device to the left} 1760 290 0 0 0.15 0.15 {}
C {nfet.sym} 2160 240 0 0 {name=N11 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 210 0 0 {name=l47 lab=slo}
C {lab_pin.sym} 2140 240 0 0 {name=l48 lab=fsel0}
C {lab_pin.sym} 2180 270 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2180 240 0 0 {name=l50 lab=vss}
T {same reason as the device to the left} 2120 290 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=N12 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=lo1}
C {lab_pin.sym} -20 480 0 0 {name=l52 lab=fsel0}
C {lab_pin.sym} 20 510 0 0 {name=l53 lab=slo}
C {lab_pin.sym} 20 480 0 0 {name=l54 lab=vdd}
T {same reason as the device to the left} -40 530 0 0 0.15 0.15 {}
C {nfet.sym} 360 480 0 0 {name=N13 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 450 0 0 {name=l55 lab=smid}
C {lab_pin.sym} 340 480 0 0 {name=l56 lab=forceb}
C {lab_pin.sym} 380 510 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l58 lab=vss}
T {1 fin: x1 selects 0.50} 320 530 0 0 0.15 0.15 {}
C {pfet.sym} 720 480 0 0 {name=N14 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l60 lab=forceb}
C {lab_pin.sym} 740 510 0 0 {name=l61 lab=mi0}
C {lab_pin.sym} 740 480 0 0 {name=l62 lab=vdd}
T {same reason as the device to the left} 680 530 0 0 0.15 0.15 {}
C {nfet.sym} 1080 480 0 0 {name=N15 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1100 450 0 0 {name=l63 lab=smid}
C {lab_pin.sym} 1060 480 0 0 {name=l64 lab=fsel0b}
C {lab_pin.sym} 1100 510 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l66 lab=vss}
T {same reason as the device to the left} 1040 530 0 0 0.15 0.15 {}
C {pfet.sym} 1440 480 0 0 {name=N16 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 450 0 0 {name=l67 lab=mi0}
C {lab_pin.sym} 1420 480 0 0 {name=l68 lab=fsel0b}
C {lab_pin.sym} 1460 510 0 0 {name=l69 lab=smid}
C {lab_pin.sym} 1460 480 0 0 {name=l70 lab=vdd}
T {same reason as the device to the left} 1400 530 0 0 0.15 0.15 {}
C {nfet.sym} 1800 480 0 0 {name=N17 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 450 0 0 {name=l71 lab=shi}
C {lab_pin.sym} 1780 480 0 0 {name=l72 lab=forceb}
C {lab_pin.sym} 1820 510 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l74 lab=vss}
T {1 fin: 10 selects 0.64} 1760 530 0 0 0.15 0.15 {}
C {pfet.sym} 2160 480 0 0 {name=N18 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 450 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2140 480 0 0 {name=l76 lab=forceb}
C {lab_pin.sym} 2180 510 0 0 {name=l77 lab=hi0}
C {lab_pin.sym} 2180 480 0 0 {name=l78 lab=vdd}
T {same reason as the device to the left} 2120 530 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=N19 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 690 0 0 {name=l79 lab=shi}
C {lab_pin.sym} -20 720 0 0 {name=l80 lab=fsel1b}
C {lab_pin.sym} 20 750 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l82 lab=vss}
T {same reason as the device to the left} -40 770 0 0 0.15 0.15 {}
C {pfet.sym} 360 720 0 0 {name=N20 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 690 0 0 {name=l83 lab=hi0}
C {lab_pin.sym} 340 720 0 0 {name=l84 lab=fsel1b}
C {lab_pin.sym} 380 750 0 0 {name=l85 lab=hi1}
C {lab_pin.sym} 380 720 0 0 {name=l86 lab=vdd}
T {same reason as the device to the left} 320 770 0 0 0.15 0.15 {}
C {nfet.sym} 720 720 0 0 {name=N21 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 690 0 0 {name=l87 lab=shi}
C {lab_pin.sym} 700 720 0 0 {name=l88 lab=fsel0}
C {lab_pin.sym} 740 750 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 740 720 0 0 {name=l90 lab=vss}
T {same reason as the device to the left} 680 770 0 0 0.15 0.15 {}
C {pfet.sym} 1080 720 0 0 {name=N22 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1100 690 0 0 {name=l91 lab=hi1}
C {lab_pin.sym} 1060 720 0 0 {name=l92 lab=fsel0}
C {lab_pin.sym} 1100 750 0 0 {name=l93 lab=shi}
C {lab_pin.sym} 1100 720 0 0 {name=l94 lab=vdd}
T {same reason as the device to the left} 1040 770 0 0 0.15 0.15 {}
C {nfet.sym} 1440 720 0 0 {name=N23 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 690 0 0 {name=l95 lab=smidb}
C {lab_pin.sym} 1420 720 0 0 {name=l96 lab=smid}
C {lab_pin.sym} 1460 750 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1460 720 0 0 {name=l98 lab=vss}
T {same reason as the device to the left} 1400 770 0 0 0.15 0.15 {}
C {pfet.sym} 1800 720 0 0 {name=N24 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 690 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1780 720 0 0 {name=l100 lab=smid}
C {lab_pin.sym} 1820 750 0 0 {name=l101 lab=smidb}
C {lab_pin.sym} 1820 720 0 0 {name=l102 lab=vdd}
T {same reason as the device to the left} 1760 770 0 0 0.15 0.15 {}
C {nfet.sym} 2160 720 0 0 {name=N25 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 690 0 0 {name=l103 lab=shib}
C {lab_pin.sym} 2140 720 0 0 {name=l104 lab=shi}
C {lab_pin.sym} 2180 750 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2180 720 0 0 {name=l106 lab=vss}
T {same reason as the device to the left} 2120 770 0 0 0.15 0.15 {}
C {pfet.sym} 0 960 0 0 {name=N26 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 930 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l108 lab=shi}
C {lab_pin.sym} 20 990 0 0 {name=l109 lab=shib}
C {lab_pin.sym} 20 960 0 0 {name=l110 lab=vdd}
T {same reason as the device to the left} -40 1010 0 0 0.15 0.15 {}
C {pfet.sym} 360 960 0 0 {name=N27 model=pmos_slvt nfin=8 m=20}
C {lab_pin.sym} 380 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 340 960 0 0 {name=l112 lab=forceb}
C {lab_pin.sym} 380 990 0 0 {name=l113 lab=top}
C {lab_pin.sym} 380 960 0 0 {name=l114 lab=vdd}
T {8 fins x20: 30 to 60 ohms over corners, 40 of them taken from R2} 320 1010 0 0 0.15 0.15 {}
C {res.sym} 720 960 0 0 {name=R2 value=\{2.12k*rfac\}}
C {lab_pin.sym} 720 930 0 0 {name=l115 lab=top}
C {lab_pin.sym} 720 990 0 0 {name=l116 lab=t64}
T {2.12k: 0.36 of the ladder less the header} 680 1010 0 0 0.15 0.15 {}
C {res.sym} 1080 960 0 0 {name=R3 value=\{0.84k*rfac\}}
C {lab_pin.sym} 1080 930 0 0 {name=l117 lab=t64}
C {lab_pin.sym} 1080 990 0 0 {name=l118 lab=t50}
T {0.84k: 0.14 of the ladder} 1040 1010 0 0 0.15 0.15 {}
C {res.sym} 1440 960 0 0 {name=R4 value=\{0.84k*rfac\}}
C {lab_pin.sym} 1440 930 0 0 {name=l119 lab=t50}
C {lab_pin.sym} 1440 990 0 0 {name=l120 lab=t36}
T {0.84k: 0.14 of the ladder} 1400 1010 0 0 0.15 0.15 {}
C {res.sym} 1800 960 0 0 {name=R5 value=\{2.16k*rfac\}}
C {lab_pin.sym} 1800 930 0 0 {name=l121 lab=t36}
C {lab_pin.sym} 1800 990 0 0 {name=l122 lab=vss}
T {2.16k: 0.36 of the ladder, no footer} 1760 1010 0 0 0.15 0.15 {}
C {nfet.sym} 2160 960 0 0 {name=N28 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 2180 930 0 0 {name=l123 lab=tlo}
C {lab_pin.sym} 2140 960 0 0 {name=l124 lab=slo}
C {lab_pin.sym} 2180 990 0 0 {name=l125 lab=t36}
C {lab_pin.sym} 2180 960 0 0 {name=l126 lab=vss}
T {32 fins lvt: 24 left the low tap 0.72% high at the first count from vdd at ss and -20 C} 2120 1010 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N29 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l127 lab=vc1}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=slo}
C {lab_pin.sym} 20 1230 0 0 {name=l129 lab=tlo}
C {lab_pin.sym} 20 1200 0 0 {name=l130 lab=vss}
T {same reason as the device to the left} -40 1250 0 0 0.15 0.15 {}
C {pfet.sym} 360 1200 0 0 {name=N30 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 1170 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 340 1200 0 0 {name=l132 lab=slo}
C {lab_pin.sym} 380 1230 0 0 {name=l133 lab=tlo}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=vdd}
T {1 fin: holds the pair's middle node at vdd when off} 320 1250 0 0 0.15 0.15 {}
C {pfet.sym} 720 1200 0 0 {name=N31 model=pmos_rvt nfin=64 m=1}
C {lab_pin.sym} 740 1170 0 0 {name=l135 lab=t50}
C {lab_pin.sym} 700 1200 0 0 {name=l136 lab=smidb}
C {lab_pin.sym} 740 1230 0 0 {name=l137 lab=vc1}
C {lab_pin.sym} 740 1200 0 0 {name=l138 lab=vdd}
T {64 fins rvt: 0.7k at ss; 32 fins left the mid tap 1.2% short after 0.4 us at ss and -20 C} 680 1250 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1200 0 0 {name=N32 model=pmos_rvt nfin=32 m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l139 lab=t64}
C {lab_pin.sym} 1060 1200 0 0 {name=l140 lab=shib}
C {lab_pin.sym} 1100 1230 0 0 {name=l141 lab=vc1}
C {lab_pin.sym} 1100 1200 0 0 {name=l142 lab=vdd}
T {32 fins rvt: 0.8k at ss} 1040 1250 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1200 0 0 {name=N33 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 1170 0 0 {name=l143 lab=slob}
C {lab_pin.sym} 1420 1200 0 0 {name=l144 lab=slo}
C {lab_pin.sym} 1460 1230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1460 1200 0 0 {name=l146 lab=vss}
T {1 fin: decode} 1400 1250 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=N34 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l148 lab=slo}
C {lab_pin.sym} 1820 1230 0 0 {name=l149 lab=slob}
C {lab_pin.sym} 1820 1200 0 0 {name=l150 lab=vdd}
T {same reason as the device to the left} 1760 1250 0 0 0.15 0.15 {}
C {pfet.sym} 2160 1200 0 0 {name=N35 model=pmos_rvt nfin=24 m=1}
C {lab_pin.sym} 2180 1170 0 0 {name=l151 lab=t36}
C {lab_pin.sym} 2140 1200 0 0 {name=l152 lab=slob}
C {lab_pin.sym} 2180 1230 0 0 {name=l153 lab=vc1}
C {lab_pin.sym} 2180 1200 0 0 {name=l154 lab=vdd}
T {24 fins rvt: pulls vc1 from vdd to the low tap; 16 left it 0.58% high at the first count at ss and -20 C} 2120 1250 0 0 0.15 0.15 {}
C {nfet.sym} 0 1440 0 0 {name=N36 model=nmos_rvt nfin=32 m=1}
C {lab_pin.sym} 20 1410 0 0 {name=l155 lab=vc1}
C {lab_pin.sym} -20 1440 0 0 {name=l156 lab=smid}
C {lab_pin.sym} 20 1470 0 0 {name=l157 lab=mmid}
C {lab_pin.sym} 20 1440 0 0 {name=l158 lab=vss}
T {32 fins rvt: an lvt device here let 0.35 nA more into vc1 at 0.2 V with force low (ff, 105 C)} -40 1490 0 0 0.15 0.15 {}
C {nfet.sym} 360 1440 0 0 {name=N37 model=nmos_lvt nfin=32 m=1}
C {lab_pin.sym} 380 1410 0 0 {name=l159 lab=mmid}
C {lab_pin.sym} 340 1440 0 0 {name=l160 lab=smid}
C {lab_pin.sym} 380 1470 0 0 {name=l161 lab=t50}
C {lab_pin.sym} 380 1440 0 0 {name=l162 lab=vss}
T {32 fins lvt: 24 left the mid tap 0.63% low at the first count from 0 V at ss and -20 C} 320 1490 0 0 0.15 0.15 {}
C {pfet.sym} 720 1440 0 0 {name=N38 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 1410 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 700 1440 0 0 {name=l164 lab=smid}
C {lab_pin.sym} 740 1470 0 0 {name=l165 lab=mmid}
C {lab_pin.sym} 740 1440 0 0 {name=l166 lab=vdd}
T {1 fin: holds the pair's middle node at vdd when off} 680 1490 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1440 0 0 {name=N39 model=nmos_rvt nfin=24 m=1}
C {lab_pin.sym} 1100 1410 0 0 {name=l167 lab=vc1}
C {lab_pin.sym} 1060 1440 0 0 {name=l168 lab=shi}
C {lab_pin.sym} 1100 1470 0 0 {name=l169 lab=mhi}
C {lab_pin.sym} 1100 1440 0 0 {name=l170 lab=vss}
T {24 fins rvt: as N36, at the high tap} 1040 1490 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1440 0 0 {name=N40 model=nmos_lvt nfin=24 m=1}
C {lab_pin.sym} 1460 1410 0 0 {name=l171 lab=mhi}
C {lab_pin.sym} 1420 1440 0 0 {name=l172 lab=shi}
C {lab_pin.sym} 1460 1470 0 0 {name=l173 lab=t64}
C {lab_pin.sym} 1460 1440 0 0 {name=l174 lab=vss}
T {24 fins lvt: 16 left the high tap 0.59% low at the first count from 0 V at ss} 1400 1490 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1440 0 0 {name=N41 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 1410 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1780 1440 0 0 {name=l176 lab=shi}
C {lab_pin.sym} 1820 1470 0 0 {name=l177 lab=mhi}
C {lab_pin.sym} 1820 1440 0 0 {name=l178 lab=vdd}
T {1 fin: holds the pair's middle node at vdd when off} 1760 1490 0 0 0.15 0.15 {}
C {cap.sym} 2160 1440 0 0 {name=C3 value=\{20f*cfac\}}
C {lab_pin.sym} 2160 1410 0 0 {name=l179 lab=mmid}
C {lab_pin.sym} 2160 1470 0 0 {name=l180 lab=vss}
T {20 fF: holds the pair's middle node within 16 mV of vdd as its gates rise (0.81 V without it), a swing that the calibration-state runs' steps could not follow} 2120 1490 0 0 0.15 0.15 {}
C {cap.sym} 0 1680 0 0 {name=C4 value=\{20f*cfac\}}
C {lab_pin.sym} 0 1650 0 0 {name=l181 lab=mhi}
C {lab_pin.sym} 0 1710 0 0 {name=l182 lab=vss}
T {same reason as the device to the left} -40 1730 0 0 0.15 0.15 {}
C {cap.sym} 360 1680 0 0 {name=C5 value=\{20f*cfac\}}
C {lab_pin.sym} 360 1650 0 0 {name=l183 lab=tlo}
C {lab_pin.sym} 360 1710 0 0 {name=l184 lab=vss}
T {same reason as the device to the left} 320 1730 0 0 0.15 0.15 {}
