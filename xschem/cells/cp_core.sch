v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdum}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vgp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vga}
C {ipin.sym} -400 320 0 0 {name=p9 lab=icp4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=icp3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=icp2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=icp1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=icp0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=en}
C {ipin.sym} -400 560 0 0 {name=p15 lab=trim}
C {ipin.sym} -400 600 0 0 {name=p16 lab=ibias}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
T {ibias is the bias diode's gate; a sink fin carries 31 nA and a source fin 63 nA} -400 800 0 0 0.25 0.25 {}
T {Icp = icp x 1 uA; each source steers to vctrl or to vdum and never turns off} -400 830 0 0 0.25 0.25 {}
T {trim high: the sinks are cut off the switches, the up current flows to vctrl and vdum follows xp} -400 860 0 0 0.25 0.25 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_sram nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vgp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin sram: up sources off while disabled, leaks 0.1 nA into the held vgp at ss} -40 50 0 0 0.15 0.15 {}
C {nfet.sym} 360 0 0 0 {name=N2 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=trimb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=trim}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {1 fin: trim inverter} 320 50 0 0 0.15 0.15 {}
C {pfet.sym} 720 0 0 0 {name=N3 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=trim}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=trimb}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {same reason as the device to the left} 680 50 0 0 0.15 0.15 {}
C {nfet.sym} 1080 0 0 0 {name=N4 model=nmos_rvt nfin=16 m=8}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=trimb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=xs}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {16 fins x8 rvt: sinks off the switches while trim is high, 3 mV at 31 uA, 20 nA of leakage at ss} 1040 50 0 0 0.15 0.15 {}
C {pfet.sym} 1440 0 0 0 {name=N5 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=trimb}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
T {8 fins slvt: up current to vctrl while trim is high, as the up switch} 1400 50 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N6 model=pmos_sram nfin=8 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=vga}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=trim}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vgp}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {8 fins sram: amplifier to vgp, open while trim is high; 0.8 nA into the held vgp at ss} 1760 50 0 0 0.15 0.15 {}
C {nfet.sym} 2160 0 0 0 {name=N7 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=vgp}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=trimb}
C {lab_pin.sym} 2180 30 0 0 {name=l27 lab=vga}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=vss}
T {4 fins: passes the amplifier near vss, where N6 is weak} 2120 50 0 0 0.15 0.15 {}
C {nfet.sym} 2520 0 0 0 {name=N8 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=off0}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=icp0}
C {lab_pin.sym} 2540 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=vss}
T {1 fin: bit 0 decode} 2480 50 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N9 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=icp0}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=off0}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vdd}
T {same reason as the device to the left} -40 290 0 0 0.15 0.15 {}
C {nfet.sym} 360 240 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 380 210 0 0 {name=l37 lab=gn0}
C {lab_pin.sym} 340 240 0 0 {name=l38 lab=icp0}
C {lab_pin.sym} 380 270 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 380 240 0 0 {name=l40 lab=vss}
T {2 fins: sink gate 0 to the bias, passes 0.3 V} 320 290 0 0 0.15 0.15 {}
C {nfet.sym} 720 240 0 0 {name=N11 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 210 0 0 {name=l41 lab=gn0}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=off0}
C {lab_pin.sym} 740 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l44 lab=vss}
T {1 fin: sink off} 680 290 0 0 0.15 0.15 {}
C {pfet.sym} 1080 240 0 0 {name=N12 model=pmos_sram nfin=1 m=1}
C {lab_pin.sym} 1100 210 0 0 {name=l45 lab=vgp}
C {lab_pin.sym} 1060 240 0 0 {name=l46 lab=off0}
C {lab_pin.sym} 1100 270 0 0 {name=l47 lab=gp0}
C {lab_pin.sym} 1100 240 0 0 {name=l48 lab=vdd}
T {1 fin sram: source gate 0 to vgp; an off one leaks 0.1 nA into the held vgp at ss} 1040 290 0 0 0.15 0.15 {}
C {pfet.sym} 1440 240 0 0 {name=N13 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l50 lab=icp0}
C {lab_pin.sym} 1460 270 0 0 {name=l51 lab=gp0}
C {lab_pin.sym} 1460 240 0 0 {name=l52 lab=vdd}
T {1 fin: source off} 1400 290 0 0 0.15 0.15 {}
C {nfet.sym} 1800 240 0 0 {name=N14 model=nmos_lvt nfin=16 m=2}
C {lab_pin.sym} 1820 210 0 0 {name=l53 lab=xs}
C {lab_pin.sym} 1780 240 0 0 {name=l54 lab=gn0}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=sn0}
C {lab_pin.sym} 1820 240 0 0 {name=l56 lab=vss}
T {16 fins x2 2-stack: 1 uA sink, 32 fins a uA for matching, weak inversion for 0.15 V} 1760 290 0 0 0.15 0.15 {}
C {nfet.sym} 2160 240 0 0 {name=N15 model=nmos_lvt nfin=16 m=2}
C {lab_pin.sym} 2180 210 0 0 {name=l57 lab=sn0}
C {lab_pin.sym} 2140 240 0 0 {name=l58 lab=gn0}
C {lab_pin.sym} 2180 270 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2180 240 0 0 {name=l60 lab=vss}
T {same reason as the device to the left} 2120 290 0 0 0.15 0.15 {}
C {pfet.sym} 2520 240 0 0 {name=N16 model=pmos_lvt nfin=16 m=1}
C {lab_pin.sym} 2540 210 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2500 240 0 0 {name=l62 lab=gp0}
C {lab_pin.sym} 2540 270 0 0 {name=l63 lab=sp0}
C {lab_pin.sym} 2540 240 0 0 {name=l64 lab=vdd}
T {16 fins x1: 1 uA source, weak inversion} 2480 290 0 0 0.15 0.15 {}
C {pfet.sym} 0 480 0 0 {name=N17 model=pmos_slvt nfin=16 m=1}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=sp0}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=gp0}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=xp}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=vdd}
T {16 fins x1 slvt: cascode of the source, lower Vt so the source saturates} -40 530 0 0 0.15 0.15 {}
C {nfet.sym} 360 480 0 0 {name=N18 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 450 0 0 {name=l69 lab=off1}
C {lab_pin.sym} 340 480 0 0 {name=l70 lab=icp1}
C {lab_pin.sym} 380 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l72 lab=vss}
T {1 fin: bit 1 decode} 320 530 0 0 0.15 0.15 {}
C {pfet.sym} 720 480 0 0 {name=N19 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 700 480 0 0 {name=l74 lab=icp1}
C {lab_pin.sym} 740 510 0 0 {name=l75 lab=off1}
C {lab_pin.sym} 740 480 0 0 {name=l76 lab=vdd}
T {same reason as the device to the left} 680 530 0 0 0.15 0.15 {}
C {nfet.sym} 1080 480 0 0 {name=N20 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1100 450 0 0 {name=l77 lab=gn1}
C {lab_pin.sym} 1060 480 0 0 {name=l78 lab=icp1}
C {lab_pin.sym} 1100 510 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 1100 480 0 0 {name=l80 lab=vss}
T {2 fins: sink gate 1 to the bias, passes 0.3 V} 1040 530 0 0 0.15 0.15 {}
C {nfet.sym} 1440 480 0 0 {name=N21 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 450 0 0 {name=l81 lab=gn1}
C {lab_pin.sym} 1420 480 0 0 {name=l82 lab=off1}
C {lab_pin.sym} 1460 510 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1460 480 0 0 {name=l84 lab=vss}
T {1 fin: sink off} 1400 530 0 0 0.15 0.15 {}
C {pfet.sym} 1800 480 0 0 {name=N22 model=pmos_sram nfin=1 m=1}
C {lab_pin.sym} 1820 450 0 0 {name=l85 lab=vgp}
C {lab_pin.sym} 1780 480 0 0 {name=l86 lab=off1}
C {lab_pin.sym} 1820 510 0 0 {name=l87 lab=gp1}
C {lab_pin.sym} 1820 480 0 0 {name=l88 lab=vdd}
T {1 fin sram: source gate 1 to vgp; an off one leaks 0.1 nA into the held vgp at ss} 1760 530 0 0 0.15 0.15 {}
C {pfet.sym} 2160 480 0 0 {name=N23 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 450 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2140 480 0 0 {name=l90 lab=icp1}
C {lab_pin.sym} 2180 510 0 0 {name=l91 lab=gp1}
C {lab_pin.sym} 2180 480 0 0 {name=l92 lab=vdd}
T {1 fin: source off} 2120 530 0 0 0.15 0.15 {}
C {nfet.sym} 2520 480 0 0 {name=N24 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 2540 450 0 0 {name=l93 lab=xs}
C {lab_pin.sym} 2500 480 0 0 {name=l94 lab=gn1}
C {lab_pin.sym} 2540 510 0 0 {name=l95 lab=sn1}
C {lab_pin.sym} 2540 480 0 0 {name=l96 lab=vss}
T {16 fins x4 2-stack: 2 uA sink, 32 fins a uA for matching, weak inversion for 0.15 V} 2480 530 0 0 0.15 0.15 {}
C {nfet.sym} 0 720 0 0 {name=N25 model=nmos_lvt nfin=16 m=4}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=sn1}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=gn1}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
T {same reason as the device to the left} -40 770 0 0 0.15 0.15 {}
C {pfet.sym} 360 720 0 0 {name=N26 model=pmos_lvt nfin=16 m=2}
C {lab_pin.sym} 380 690 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 340 720 0 0 {name=l102 lab=gp1}
C {lab_pin.sym} 380 750 0 0 {name=l103 lab=sp1}
C {lab_pin.sym} 380 720 0 0 {name=l104 lab=vdd}
T {16 fins x2: 2 uA source, weak inversion} 320 770 0 0 0.15 0.15 {}
C {pfet.sym} 720 720 0 0 {name=N27 model=pmos_slvt nfin=16 m=2}
C {lab_pin.sym} 740 690 0 0 {name=l105 lab=sp1}
C {lab_pin.sym} 700 720 0 0 {name=l106 lab=gp1}
C {lab_pin.sym} 740 750 0 0 {name=l107 lab=xp}
C {lab_pin.sym} 740 720 0 0 {name=l108 lab=vdd}
T {16 fins x2 slvt: cascode of the source, lower Vt so the source saturates} 680 770 0 0 0.15 0.15 {}
C {nfet.sym} 1080 720 0 0 {name=N28 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1100 690 0 0 {name=l109 lab=off2}
C {lab_pin.sym} 1060 720 0 0 {name=l110 lab=icp2}
C {lab_pin.sym} 1100 750 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l112 lab=vss}
T {1 fin: bit 2 decode} 1040 770 0 0 0.15 0.15 {}
C {pfet.sym} 1440 720 0 0 {name=N29 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 690 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l114 lab=icp2}
C {lab_pin.sym} 1460 750 0 0 {name=l115 lab=off2}
C {lab_pin.sym} 1460 720 0 0 {name=l116 lab=vdd}
T {same reason as the device to the left} 1400 770 0 0 0.15 0.15 {}
C {nfet.sym} 1800 720 0 0 {name=N30 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1820 690 0 0 {name=l117 lab=gn2}
C {lab_pin.sym} 1780 720 0 0 {name=l118 lab=icp2}
C {lab_pin.sym} 1820 750 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 1820 720 0 0 {name=l120 lab=vss}
T {2 fins: sink gate 2 to the bias, passes 0.3 V} 1760 770 0 0 0.15 0.15 {}
C {nfet.sym} 2160 720 0 0 {name=N31 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 690 0 0 {name=l121 lab=gn2}
C {lab_pin.sym} 2140 720 0 0 {name=l122 lab=off2}
C {lab_pin.sym} 2180 750 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2180 720 0 0 {name=l124 lab=vss}
T {1 fin: sink off} 2120 770 0 0 0.15 0.15 {}
C {pfet.sym} 2520 720 0 0 {name=N32 model=pmos_sram nfin=1 m=1}
C {lab_pin.sym} 2540 690 0 0 {name=l125 lab=vgp}
C {lab_pin.sym} 2500 720 0 0 {name=l126 lab=off2}
C {lab_pin.sym} 2540 750 0 0 {name=l127 lab=gp2}
C {lab_pin.sym} 2540 720 0 0 {name=l128 lab=vdd}
T {1 fin sram: source gate 2 to vgp; an off one leaks 0.1 nA into the held vgp at ss} 2480 770 0 0 0.15 0.15 {}
C {pfet.sym} 0 960 0 0 {name=N33 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 930 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l130 lab=icp2}
C {lab_pin.sym} 20 990 0 0 {name=l131 lab=gp2}
C {lab_pin.sym} 20 960 0 0 {name=l132 lab=vdd}
T {1 fin: source off} -40 1010 0 0 0.15 0.15 {}
C {nfet.sym} 360 960 0 0 {name=N34 model=nmos_lvt nfin=16 m=8}
C {lab_pin.sym} 380 930 0 0 {name=l133 lab=xs}
C {lab_pin.sym} 340 960 0 0 {name=l134 lab=gn2}
C {lab_pin.sym} 380 990 0 0 {name=l135 lab=sn2}
C {lab_pin.sym} 380 960 0 0 {name=l136 lab=vss}
T {16 fins x8 2-stack: 4 uA sink, 32 fins a uA for matching, weak inversion for 0.15 V} 320 1010 0 0 0.15 0.15 {}
C {nfet.sym} 720 960 0 0 {name=N35 model=nmos_lvt nfin=16 m=8}
C {lab_pin.sym} 740 930 0 0 {name=l137 lab=sn2}
C {lab_pin.sym} 700 960 0 0 {name=l138 lab=gn2}
C {lab_pin.sym} 740 990 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 740 960 0 0 {name=l140 lab=vss}
T {same reason as the device to the left} 680 1010 0 0 0.15 0.15 {}
C {pfet.sym} 1080 960 0 0 {name=N36 model=pmos_lvt nfin=16 m=4}
C {lab_pin.sym} 1100 930 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 960 0 0 {name=l142 lab=gp2}
C {lab_pin.sym} 1100 990 0 0 {name=l143 lab=sp2}
C {lab_pin.sym} 1100 960 0 0 {name=l144 lab=vdd}
T {16 fins x4: 4 uA source, weak inversion} 1040 1010 0 0 0.15 0.15 {}
C {pfet.sym} 1440 960 0 0 {name=N37 model=pmos_slvt nfin=16 m=4}
C {lab_pin.sym} 1460 930 0 0 {name=l145 lab=sp2}
C {lab_pin.sym} 1420 960 0 0 {name=l146 lab=gp2}
C {lab_pin.sym} 1460 990 0 0 {name=l147 lab=xp}
C {lab_pin.sym} 1460 960 0 0 {name=l148 lab=vdd}
T {16 fins x4 slvt: cascode of the source, lower Vt so the source saturates} 1400 1010 0 0 0.15 0.15 {}
C {nfet.sym} 1800 960 0 0 {name=N38 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1820 930 0 0 {name=l149 lab=off3}
C {lab_pin.sym} 1780 960 0 0 {name=l150 lab=icp3}
C {lab_pin.sym} 1820 990 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 960 0 0 {name=l152 lab=vss}
T {1 fin: bit 3 decode} 1760 1010 0 0 0.15 0.15 {}
C {pfet.sym} 2160 960 0 0 {name=N39 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 930 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2140 960 0 0 {name=l154 lab=icp3}
C {lab_pin.sym} 2180 990 0 0 {name=l155 lab=off3}
C {lab_pin.sym} 2180 960 0 0 {name=l156 lab=vdd}
T {same reason as the device to the left} 2120 1010 0 0 0.15 0.15 {}
C {nfet.sym} 2520 960 0 0 {name=N40 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2540 930 0 0 {name=l157 lab=gn3}
C {lab_pin.sym} 2500 960 0 0 {name=l158 lab=icp3}
C {lab_pin.sym} 2540 990 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 2540 960 0 0 {name=l160 lab=vss}
T {2 fins: sink gate 3 to the bias, passes 0.3 V} 2480 1010 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N41 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=gn3}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=off3}
C {lab_pin.sym} 20 1230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
T {1 fin: sink off} -40 1250 0 0 0.15 0.15 {}
C {pfet.sym} 360 1200 0 0 {name=N42 model=pmos_sram nfin=1 m=1}
C {lab_pin.sym} 380 1170 0 0 {name=l165 lab=vgp}
C {lab_pin.sym} 340 1200 0 0 {name=l166 lab=off3}
C {lab_pin.sym} 380 1230 0 0 {name=l167 lab=gp3}
C {lab_pin.sym} 380 1200 0 0 {name=l168 lab=vdd}
T {1 fin sram: source gate 3 to vgp; an off one leaks 0.1 nA into the held vgp at ss} 320 1250 0 0 0.15 0.15 {}
C {pfet.sym} 720 1200 0 0 {name=N43 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 1170 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l170 lab=icp3}
C {lab_pin.sym} 740 1230 0 0 {name=l171 lab=gp3}
C {lab_pin.sym} 740 1200 0 0 {name=l172 lab=vdd}
T {1 fin: source off} 680 1250 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1200 0 0 {name=N44 model=nmos_lvt nfin=16 m=16}
C {lab_pin.sym} 1100 1170 0 0 {name=l173 lab=xs}
C {lab_pin.sym} 1060 1200 0 0 {name=l174 lab=gn3}
C {lab_pin.sym} 1100 1230 0 0 {name=l175 lab=sn3}
C {lab_pin.sym} 1100 1200 0 0 {name=l176 lab=vss}
T {16 fins x16 2-stack: 8 uA sink, 32 fins a uA for matching, weak inversion for 0.15 V} 1040 1250 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1200 0 0 {name=N45 model=nmos_lvt nfin=16 m=16}
C {lab_pin.sym} 1460 1170 0 0 {name=l177 lab=sn3}
C {lab_pin.sym} 1420 1200 0 0 {name=l178 lab=gn3}
C {lab_pin.sym} 1460 1230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1460 1200 0 0 {name=l180 lab=vss}
T {same reason as the device to the left} 1400 1250 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=N46 model=pmos_lvt nfin=16 m=8}
C {lab_pin.sym} 1820 1170 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l182 lab=gp3}
C {lab_pin.sym} 1820 1230 0 0 {name=l183 lab=sp3}
C {lab_pin.sym} 1820 1200 0 0 {name=l184 lab=vdd}
T {16 fins x8: 8 uA source, weak inversion} 1760 1250 0 0 0.15 0.15 {}
C {pfet.sym} 2160 1200 0 0 {name=N47 model=pmos_slvt nfin=16 m=8}
C {lab_pin.sym} 2180 1170 0 0 {name=l185 lab=sp3}
C {lab_pin.sym} 2140 1200 0 0 {name=l186 lab=gp3}
C {lab_pin.sym} 2180 1230 0 0 {name=l187 lab=xp}
C {lab_pin.sym} 2180 1200 0 0 {name=l188 lab=vdd}
T {16 fins x8 slvt: cascode of the source, lower Vt so the source saturates} 2120 1250 0 0 0.15 0.15 {}
C {nfet.sym} 2520 1200 0 0 {name=N48 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2540 1170 0 0 {name=l189 lab=off4}
C {lab_pin.sym} 2500 1200 0 0 {name=l190 lab=icp4}
C {lab_pin.sym} 2540 1230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2540 1200 0 0 {name=l192 lab=vss}
T {1 fin: bit 4 decode} 2480 1250 0 0 0.15 0.15 {}
C {pfet.sym} 0 1440 0 0 {name=N49 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 1410 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l194 lab=icp4}
C {lab_pin.sym} 20 1470 0 0 {name=l195 lab=off4}
C {lab_pin.sym} 20 1440 0 0 {name=l196 lab=vdd}
T {same reason as the device to the left} -40 1490 0 0 0.15 0.15 {}
C {nfet.sym} 360 1440 0 0 {name=N50 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 380 1410 0 0 {name=l197 lab=gn4}
C {lab_pin.sym} 340 1440 0 0 {name=l198 lab=icp4}
C {lab_pin.sym} 380 1470 0 0 {name=l199 lab=ibias}
C {lab_pin.sym} 380 1440 0 0 {name=l200 lab=vss}
T {2 fins: sink gate 4 to the bias, passes 0.3 V} 320 1490 0 0 0.15 0.15 {}
C {nfet.sym} 720 1440 0 0 {name=N51 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 740 1410 0 0 {name=l201 lab=gn4}
C {lab_pin.sym} 700 1440 0 0 {name=l202 lab=off4}
C {lab_pin.sym} 740 1470 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 740 1440 0 0 {name=l204 lab=vss}
T {1 fin: sink off} 680 1490 0 0 0.15 0.15 {}
C {pfet.sym} 1080 1440 0 0 {name=N52 model=pmos_sram nfin=1 m=1}
C {lab_pin.sym} 1100 1410 0 0 {name=l205 lab=vgp}
C {lab_pin.sym} 1060 1440 0 0 {name=l206 lab=off4}
C {lab_pin.sym} 1100 1470 0 0 {name=l207 lab=gp4}
C {lab_pin.sym} 1100 1440 0 0 {name=l208 lab=vdd}
T {1 fin sram: source gate 4 to vgp; an off one leaks 0.1 nA into the held vgp at ss} 1040 1490 0 0 0.15 0.15 {}
C {pfet.sym} 1440 1440 0 0 {name=N53 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 1410 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1420 1440 0 0 {name=l210 lab=icp4}
C {lab_pin.sym} 1460 1470 0 0 {name=l211 lab=gp4}
C {lab_pin.sym} 1460 1440 0 0 {name=l212 lab=vdd}
T {1 fin: source off} 1400 1490 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1440 0 0 {name=N54 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 1820 1410 0 0 {name=l213 lab=xs}
C {lab_pin.sym} 1780 1440 0 0 {name=l214 lab=gn4}
C {lab_pin.sym} 1820 1470 0 0 {name=l215 lab=sn4}
C {lab_pin.sym} 1820 1440 0 0 {name=l216 lab=vss}
T {16 fins x32 2-stack: 16 uA sink, 32 fins a uA for matching, weak inversion for 0.15 V} 1760 1490 0 0 0.15 0.15 {}
C {nfet.sym} 2160 1440 0 0 {name=N55 model=nmos_lvt nfin=16 m=32}
C {lab_pin.sym} 2180 1410 0 0 {name=l217 lab=sn4}
C {lab_pin.sym} 2140 1440 0 0 {name=l218 lab=gn4}
C {lab_pin.sym} 2180 1470 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2180 1440 0 0 {name=l220 lab=vss}
T {same reason as the device to the left} 2120 1490 0 0 0.15 0.15 {}
C {pfet.sym} 2520 1440 0 0 {name=N56 model=pmos_lvt nfin=16 m=16}
C {lab_pin.sym} 2540 1410 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2500 1440 0 0 {name=l222 lab=gp4}
C {lab_pin.sym} 2540 1470 0 0 {name=l223 lab=sp4}
C {lab_pin.sym} 2540 1440 0 0 {name=l224 lab=vdd}
T {16 fins x16: 16 uA source, weak inversion} 2480 1490 0 0 0.15 0.15 {}
C {pfet.sym} 0 1680 0 0 {name=N57 model=pmos_slvt nfin=16 m=16}
C {lab_pin.sym} 20 1650 0 0 {name=l225 lab=sp4}
C {lab_pin.sym} -20 1680 0 0 {name=l226 lab=gp4}
C {lab_pin.sym} 20 1710 0 0 {name=l227 lab=xp}
C {lab_pin.sym} 20 1680 0 0 {name=l228 lab=vdd}
T {16 fins x16 slvt: cascode of the source, lower Vt so the source saturates} -40 1730 0 0 0.15 0.15 {}
C {pfet.sym} 360 1680 0 0 {name=N58 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 380 1650 0 0 {name=l229 lab=xp}
C {lab_pin.sym} 340 1680 0 0 {name=l230 lab=upb}
C {lab_pin.sym} 380 1710 0 0 {name=l231 lab=vctrl}
C {lab_pin.sym} 380 1680 0 0 {name=l232 lab=vdd}
T {8 fins slvt: up to vctrl, 10 mV drop at 31 uA} 320 1730 0 0 0.15 0.15 {}
C {pfet.sym} 720 1680 0 0 {name=N59 model=pmos_slvt nfin=8 m=1}
C {lab_pin.sym} 740 1650 0 0 {name=l233 lab=xp}
C {lab_pin.sym} 700 1680 0 0 {name=l234 lab=up}
C {lab_pin.sym} 740 1710 0 0 {name=l235 lab=vdum}
C {lab_pin.sym} 740 1680 0 0 {name=l236 lab=vdd}
T {8 fins slvt: up to the dummy node, as its twin} 680 1730 0 0 0.15 0.15 {}
C {nfet.sym} 1080 1680 0 0 {name=N60 model=nmos_slvt nfin=8 m=1}
C {lab_pin.sym} 1100 1650 0 0 {name=l237 lab=vctrl}
C {lab_pin.sym} 1060 1680 0 0 {name=l238 lab=dn}
C {lab_pin.sym} 1100 1710 0 0 {name=l239 lab=xn}
C {lab_pin.sym} 1100 1680 0 0 {name=l240 lab=vss}
T {8 fins slvt: down from vctrl, cascodes near 0.5 V} 1040 1730 0 0 0.15 0.15 {}
C {nfet.sym} 1440 1680 0 0 {name=N61 model=nmos_slvt nfin=8 m=1}
C {lab_pin.sym} 1460 1650 0 0 {name=l241 lab=vdum}
C {lab_pin.sym} 1420 1680 0 0 {name=l242 lab=dnb}
C {lab_pin.sym} 1460 1710 0 0 {name=l243 lab=xn}
C {lab_pin.sym} 1460 1680 0 0 {name=l244 lab=vss}
T {8 fins slvt: down from the dummy node, as its twin} 1400 1730 0 0 0.15 0.15 {}
C {cap.sym} 1800 1680 0 0 {name=C1 value=\{4p*cfac\}}
C {lab_pin.sym} 1800 1650 0 0 {name=l245 lab=vdum}
C {lab_pin.sym} 1800 1710 0 0 {name=l246 lab=vss}
T {4 pF: 25 mV for a whole 3.2 ns cycle at 31 uA, and the balance loop damped at icp 31} 1760 1730 0 0 0.15 0.15 {}
C {res.sym} 2160 1680 0 0 {name=R1 value=\{2.5k*rfac\}}
C {lab_pin.sym} 2160 1650 0 0 {name=l247 lab=vgp}
C {lab_pin.sym} 2160 1710 0 0 {name=l248 lab=vgz}
T {2.5k: zero of the balance loop} 2120 1730 0 0 0.15 0.15 {}
C {cap.sym} 2520 1680 0 0 {name=C2 value=\{8p*cfac\}}
C {lab_pin.sym} 2520 1650 0 0 {name=l249 lab=vgz}
C {lab_pin.sym} 2520 1710 0 0 {name=l250 lab=vdd}
T {8 pF: holds vgp, also through trim; the zero sits well below the pole of vgp} 2480 1730 0 0 0.15 0.15 {}
C {cap.sym} 0 1920 0 0 {name=C3 value=\{20f*cfac\}}
C {lab_pin.sym} 0 1890 0 0 {name=l251 lab=vgp}
C {lab_pin.sym} 0 1950 0 0 {name=l252 lab=vdd}
T {20 fF: takes the switch kicks at vgp} -40 1970 0 0 0.15 0.15 {}
C {cap.sym} 360 1920 0 0 {name=C4 value=\{20f*cfac\}}
C {lab_pin.sym} 360 1890 0 0 {name=l253 lab=gn0}
C {lab_pin.sym} 360 1950 0 0 {name=l254 lab=vss}
T {20 fF: holds sink gate 0 against the kick of its own drain through xn} 320 1970 0 0 0.15 0.15 {}
C {cap.sym} 720 1920 0 0 {name=C5 value=\{40f*cfac\}}
C {lab_pin.sym} 720 1890 0 0 {name=l255 lab=gn1}
C {lab_pin.sym} 720 1950 0 0 {name=l256 lab=vss}
T {40 fF: holds sink gate 1 against the kick of its own drain through xn} 680 1970 0 0 0.15 0.15 {}
C {cap.sym} 1080 1920 0 0 {name=C6 value=\{80f*cfac\}}
C {lab_pin.sym} 1080 1890 0 0 {name=l257 lab=gn2}
C {lab_pin.sym} 1080 1950 0 0 {name=l258 lab=vss}
T {80 fF: holds sink gate 2 against the kick of its own drain through xn} 1040 1970 0 0 0.15 0.15 {}
C {cap.sym} 1440 1920 0 0 {name=C7 value=\{160f*cfac\}}
C {lab_pin.sym} 1440 1890 0 0 {name=l259 lab=gn3}
C {lab_pin.sym} 1440 1950 0 0 {name=l260 lab=vss}
T {160 fF: holds sink gate 3 against the kick of its own drain through xn} 1400 1970 0 0 0.15 0.15 {}
C {cap.sym} 1800 1920 0 0 {name=C8 value=\{320f*cfac\}}
C {lab_pin.sym} 1800 1890 0 0 {name=l261 lab=gn4}
C {lab_pin.sym} 1800 1950 0 0 {name=l262 lab=vss}
T {320 fF: holds sink gate 4 against the kick of its own drain through xn} 1760 1970 0 0 0.15 0.15 {}
