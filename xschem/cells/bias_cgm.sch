v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {ibias is the gate of the diode N3/N4: the pump's sinks and the amplifier's tails mirror it directly} -400 240 0 0 0.25 0.25 {}
T {constant-gm loop in weak inversion, K = 2 on an slvt K side, so I = (dVt + n Vt ln 2) / R1; the threshold step dVt of about 60 mV barely moves with temperature, so Icp at a code rises 1.3 to 1.5 times from -20 to 105 C, near the ring gain's fall of 1.2 to 1.35} -400 270 0 0 0.25 0.25 {}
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
C {nfet.sym} 720 0 0 0 {name=N3 model=nmos_lvt nfin=16 m=160}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=n3m}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {16 fins x160 2-stack: diode that every pump sink mirrors, 80 uA at tt at the sinks' 32 fins a uA} 680 50 0 0 0.15 0.15 {}
C {nfet.sym} 1080 0 0 0 {name=N4 model=nmos_lvt nfin=16 m=160}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=n3m}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {same reason as the device to the left} 1040 50 0 0 0.15 0.15 {}
C {nfet.sym} 1440 0 0 0 {name=N5 model=nmos_slvt nfin=16 m=320}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=n5m}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {16 fins x320 2-stack slvt: K = 2 against the lvt diode, with the flavours' threshold step} 1400 50 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=N6 model=nmos_slvt nfin=16 m=320}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=n5m}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=src}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {same reason as the device to the left} 1760 50 0 0 0.15 0.15 {}
C {res.sym} 2160 0 0 0 {name=R1 value=\{1.3k*rfac\}}
C {lab_pin.sym} 2160 -30 0 0 {name=l25 lab=src}
C {lab_pin.sym} 2160 30 0 0 {name=l26 lab=vss}
T {1.3k: 67 uA at tt from dVt + n Vt ln 2, and 80 uA into the diode; less left the amplifier's tails slow at ss and 105 C} 2120 50 0 0 0.15 0.15 {}
C {pfet.sym} 2520 0 0 0 {name=N7 model=pmos_rvt nfin=16 m=512}
C {lab_pin.sym} 2540 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 2540 30 0 0 {name=l29 lab=n7m}
C {lab_pin.sym} 2540 0 0 0 {name=l30 lab=vdd}
T {16 fins x512 2-stack rvt: mirror into the diode, fins for matching; rvt because lvt left the diode N9/N10 73 mV at 105 C, out of saturation} 2480 50 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N8 model=pmos_rvt nfin=16 m=512}
C {lab_pin.sym} 20 210 0 0 {name=l31 lab=n7m}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 20 240 0 0 {name=l34 lab=vdd}
T {same reason as the device to the left} -40 290 0 0 0.15 0.15 {}
C {pfet.sym} 360 240 0 0 {name=N9 model=pmos_rvt nfin=16 m=512}
C {lab_pin.sym} 380 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 340 240 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 380 270 0 0 {name=l37 lab=n9m}
C {lab_pin.sym} 380 240 0 0 {name=l38 lab=vdd}
T {16 fins x512 2-stack rvt: mirror diode, matches the mirror} 320 290 0 0 0.15 0.15 {}
C {pfet.sym} 720 240 0 0 {name=N10 model=pmos_rvt nfin=16 m=512}
C {lab_pin.sym} 740 210 0 0 {name=l39 lab=n9m}
C {lab_pin.sym} 700 240 0 0 {name=l40 lab=vp}
C {lab_pin.sym} 740 270 0 0 {name=l41 lab=vp}
C {lab_pin.sym} 740 240 0 0 {name=l42 lab=vdd}
T {same reason as the device to the left} 680 290 0 0 0.15 0.15 {}
C {pfet.sym} 1080 240 0 0 {name=N11 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1100 210 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1100 270 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 1100 240 0 0 {name=l46 lab=vdd}
T {1 fin: holds vp at vdd while en is low} 1040 290 0 0 0.15 0.15 {}
C {nfet.sym} 1440 240 0 0 {name=N12 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 210 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1420 240 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1460 270 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l50 lab=vss}
T {1 fin: holds ibias at vss while en is low} 1400 290 0 0 0.15 0.15 {}
C {res.sym} 1800 240 0 0 {name=R2 value=\{300k*rfac\}}
C {lab_pin.sym} 1800 210 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1800 270 0 0 {name=l52 lab=sux}
T {300k: weak pull-up of the detector, 2 uA} 1760 290 0 0 0.15 0.15 {}
C {nfet.sym} 2160 240 0 0 {name=N13 model=nmos_slvt nfin=16 m=1}
C {lab_pin.sym} 2180 210 0 0 {name=l53 lab=sux}
C {lab_pin.sym} 2140 240 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 2180 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2180 240 0 0 {name=l56 lab=vss}
T {16 fins slvt: clears the detector at the diode's 0.15 V} 2120 290 0 0 0.15 0.15 {}
C {nfet.sym} 2520 240 0 0 {name=N14 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2540 210 0 0 {name=l57 lab=sux}
C {lab_pin.sym} 2500 240 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 2540 270 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2540 240 0 0 {name=l60 lab=vss}
T {1 fin: detector low while disabled} 2480 290 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=N15 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 450 0 0 {name=l61 lab=vp}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=sux}
C {lab_pin.sym} 20 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l64 lab=vss}
T {2 fins: kick, pulls vp low from the zero-current state} -40 530 0 0 0.15 0.15 {}
