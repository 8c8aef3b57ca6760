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
T {ibias is sourced out of this cell into the pump's NMOS diode (10 uA nominal)} -400 200 0 0 0.25 0.25 {}
T {constant-gm loop in weak inversion, K = 8, so I = n Vt ln 8 / R} -400 230 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {16 fins: 1x diode, weak inversion at 10 uA, 5 mV sigma} 680 50 0 0 0.15 0.15 {}
C {nfet.sym} 1080 0 0 0 {name=N4 model=nmos_lvt nfin=16 m=8}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=src}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {16 fins x8: K = 8 sets 70 mV across R} 1040 50 0 0 0.15 0.15 {}
C {res.sym} 1440 0 0 0 {name=R1 value=\{9k*rfac\}}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=src}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=vss}
T {9k: 10 uA from n Vt ln 8} 1400 50 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N5 model=pmos_lvt nfin=16 m=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=vn}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=vdd}
T {16 fins x2: mirror, low Vsg for 0.665 V headroom} 1760 50 0 0 0.15 0.15 {}
C {pfet.sym} 2160 0 0 0 {name=N6 model=pmos_lvt nfin=16 m=2}
C {lab_pin.sym} 2180 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 2180 30 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 2180 0 0 0 {name=l26 lab=vdd}
T {16 fins x2: diode, matches mirror} 2120 50 0 0 0.15 0.15 {}
C {pfet.sym} 2520 0 0 0 {name=N7 model=pmos_lvt nfin=16 m=2}
C {lab_pin.sym} 2540 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 2540 30 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 2540 0 0 0 {name=l30 lab=vdd}
T {16 fins x2: output, 1:1 copy to the pump} 2480 50 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N8 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 210 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=en}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vp}
C {lab_pin.sym} 20 240 0 0 {name=l34 lab=vdd}
T {1 fin: holds vp at vdd while en is low} -40 290 0 0 0.15 0.15 {}
C {nfet.sym} 360 240 0 0 {name=N9 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 380 210 0 0 {name=l35 lab=vn}
C {lab_pin.sym} 340 240 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 380 270 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=l38 lab=vss}
T {1 fin: holds vn at vss while en is low} 320 290 0 0 0.15 0.15 {}
C {res.sym} 720 240 0 0 {name=R2 value=\{300k*rfac\}}
C {lab_pin.sym} 720 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 720 270 0 0 {name=l40 lab=sux}
T {300k: weak pull-up of the detector, 2 uA} 680 290 0 0 0.15 0.15 {}
C {nfet.sym} 1080 240 0 0 {name=N10 model=nmos_slvt nfin=4 m=1}
C {lab_pin.sym} 1100 210 0 0 {name=l41 lab=sux}
C {lab_pin.sym} 1060 240 0 0 {name=l42 lab=vn}
C {lab_pin.sym} 1100 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1100 240 0 0 {name=l44 lab=vss}
T {4 fins slvt: clears the detector once vn rises} 1040 290 0 0 0.15 0.15 {}
C {nfet.sym} 1440 240 0 0 {name=N11 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1460 210 0 0 {name=l45 lab=sux}
C {lab_pin.sym} 1420 240 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 1460 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l48 lab=vss}
T {1 fin: detector low while disabled} 1400 290 0 0 0.15 0.15 {}
C {nfet.sym} 1800 240 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1820 210 0 0 {name=l49 lab=vp}
C {lab_pin.sym} 1780 240 0 0 {name=l50 lab=sux}
C {lab_pin.sym} 1820 270 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l52 lab=vss}
T {2 fins: kick, pulls vp low from the zero-current state} 1760 290 0 0 0.15 0.15 {}
