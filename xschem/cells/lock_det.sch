v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_up lab=up}
C {ipin.sym} 120 -200 0 0 {name=p_dn lab=dn}
C {ipin.sym} 240 -200 0 0 {name=p_ref lab=ref}
C {opin.sym} 360 -200 0 0 {name=p_phase_ok lab=phase_ok}
C {iopin.sym} 480 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 600 -200 0 0 {name=p_vss lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nr_s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: small inner node, so either input falls nr alike} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=nr_s}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=up}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {1 fin: small inner node, so either input falls nr alike} 360 40 0 0 0.15 0.15 {}
C {nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {2 fins: nor pull-down, starts the pulse} 680 40 0 0 0.15 0.15 {}
C {nfet.sym} 960 0 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=nr}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {2 fins: nor pull-down, starts the pulse} 1000 40 0 0 0.15 0.15 {}
C {nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=e}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=up}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=e_s}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {1 fin: both high, no pulse; little diffusion on e_s, which an up pulse charges with e} 1320 40 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=e_s}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1 fin: both high, no pulse; little diffusion on e_s, which an up pulse charges with e} 1640 40 0 0 0.15 0.15 {}
C {nfet.sym} 1920 0 0 0 {name=N7 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=e}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=nr}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {1 fin: both low, no pulse} 1960 40 0 0 0.15 0.15 {}
C {pfet.sym} 2240 0 0 0 {name=N8 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=up}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=e_p}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {4 fins: drives the RC; strong, so the wire on e and e_p moves the threshold little} 2280 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=e_p}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {4 fins: drives the RC; strong, so the wire on e and e_p moves the threshold little} 40 240 0 0 0.15 0.15 {}
C {pfet.sym} 320 200 0 0 {name=N10 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=e_p}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=nr}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=e}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vdd}
T {4 fins: drives the RC; strong, so the wire on e and e_p moves the threshold little} 360 240 0 0 0.15 0.15 {}
C {res.sym} 640 200 0 0 {name=R1 value=\{27k*rfac\}}
C {lab_pin.sym} 640 170 0 0 {name=l41 lab=e}
C {lab_pin.sym} 640 230 0 0 {name=l42 lab=c}
T {27k into 16 fins of gate capacitance: sets the width threshold, about 30 ps at ff and 50 ps at ss with doubled wires} 680 240 0 0 0.15 0.15 {}
C {pfet.sym} 960 200 0 0 {name=N11 model=pmos_slvt nfin=16 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l44 lab=c}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=vdd}
T {16 fins: PMOS gate capacitor, inverted over 0 to vdd/2, which does not follow the passive spread; at 16 fins the wire on c is half the share it had at 8} 1000 240 0 0 0.15 0.15 {}
C {nfet.sym} 1280 200 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l47 lab=cb}
C {lab_pin.sym} 1260 200 0 0 {name=l48 lab=c}
C {lab_pin.sym} 1300 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l50 lab=vss}
T {2 fins: threshold near vdd/2, quick onto N14 and the wire on cb} 1320 240 0 0 0.15 0.15 {}
C {pfet.sym} 1600 200 0 0 {name=N13 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l52 lab=c}
C {lab_pin.sym} 1620 230 0 0 {name=l53 lab=cb}
C {lab_pin.sym} 1620 200 0 0 {name=l54 lab=vdd}
T {2 fins: threshold near vdd/2, quick onto N14 and the wire on cb} 1640 240 0 0 0.15 0.15 {}
C {pfet.sym} 1920 200 0 0 {name=N14 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 1940 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l56 lab=cb}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=bad}
C {lab_pin.sym} 1940 200 0 0 {name=l58 lab=vdd}
T {4 fins: sets the flag node before a pulse just past the threshold ends} 1960 240 0 0 0.15 0.15 {}
C {nfet.sym} 2240 200 0 0 {name=N15 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 170 0 0 {name=l59 lab=badb}
C {lab_pin.sym} 2220 200 0 0 {name=l60 lab=bad}
C {lab_pin.sym} 2260 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2260 200 0 0 {name=l62 lab=vss}
T {1 fin: keeper sense} 2280 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N16 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=bad}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=badb}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vdd}
T {1 fin: keeper sense} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 320 400 0 0 {name=N17 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l68 lab=badb}
C {lab_pin.sym} 340 430 0 0 {name=l69 lab=bad}
C {lab_pin.sym} 340 400 0 0 {name=l70 lab=vdd}
T {1 fin rvt: completes a set that has passed the sense threshold} 360 440 0 0 0.15 0.15 {}
C {nfet.sym} 640 400 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 370 0 0 {name=l71 lab=bad}
C {lab_pin.sym} 620 400 0 0 {name=l72 lab=rd1}
C {lab_pin.sym} 660 430 0 0 {name=l73 lab=cl_s}
C {lab_pin.sym} 660 400 0 0 {name=l74 lab=vss}
T {2 fins: clear, beats the keeper} 680 440 0 0 0.15 0.15 {}
C {nfet.sym} 960 400 0 0 {name=N19 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l75 lab=cl_s}
C {lab_pin.sym} 940 400 0 0 {name=l76 lab=rd2b}
C {lab_pin.sym} 980 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l78 lab=vss}
T {2 fins: clear, beats the keeper} 1000 440 0 0 0.15 0.15 {}
C {nfet.sym} 1280 400 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l79 lab=rb}
C {lab_pin.sym} 1260 400 0 0 {name=l80 lab=ref}
C {lab_pin.sym} 1300 430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l82 lab=vss}
T {1 fin: samples on the falling reference edge, light on ref} 1320 440 0 0 0.15 0.15 {}
C {pfet.sym} 1600 400 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=ref}
C {lab_pin.sym} 1620 430 0 0 {name=l85 lab=rb}
C {lab_pin.sym} 1620 400 0 0 {name=l86 lab=vdd}
T {1 fin: samples on the falling reference edge, light on ref} 1640 440 0 0 0.15 0.15 {}
C {res.sym} 1920 400 0 0 {name=R2 value=\{40k*rfac\}}
C {lab_pin.sym} 1920 370 0 0 {name=l87 lab=rb}
C {lab_pin.sym} 1920 430 0 0 {name=l88 lab=rd1}
T {40k and 1f: the clear starts about 40 ps after the falling ref edge, after the sample} 1960 440 0 0 0.15 0.15 {}
C {cap.sym} 2240 400 0 0 {name=C2 value=\{1f*cfac\}}
C {lab_pin.sym} 2240 370 0 0 {name=l89 lab=rd1}
C {lab_pin.sym} 2240 430 0 0 {name=l90 lab=vss}
T {clear start} 2280 440 0 0 0.15 0.15 {}
C {res.sym} 0 600 0 0 {name=R3 value=\{80k*rfac\}}
C {lab_pin.sym} 0 570 0 0 {name=l91 lab=rb}
C {lab_pin.sym} 0 630 0 0 {name=l92 lab=rd2}
T {80k and 2f: the clear ends about 170 ps after the falling ref edge at tt} 40 640 0 0 0.15 0.15 {}
C {cap.sym} 320 600 0 0 {name=C3 value=\{2f*cfac\}}
C {lab_pin.sym} 320 570 0 0 {name=l93 lab=rd2}
C {lab_pin.sym} 320 630 0 0 {name=l94 lab=vss}
T {clear end} 360 640 0 0 0.15 0.15 {}
C {nfet.sym} 640 600 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l95 lab=rd2b}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=rd2}
C {lab_pin.sym} 660 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l98 lab=vss}
T {1 fin: clear end} 680 640 0 0 0.15 0.15 {}
C {pfet.sym} 960 600 0 0 {name=N23 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 980 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l100 lab=rd2}
C {lab_pin.sym} 980 630 0 0 {name=l101 lab=rd2b}
C {lab_pin.sym} 980 600 0 0 {name=l102 lab=vdd}
T {1 fin: clear end} 1000 640 0 0 0.15 0.15 {}
C {pfet.sym} 1280 600 0 0 {name=N24 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l104 lab=bad}
C {lab_pin.sym} 1300 630 0 0 {name=l105 lab=f_u}
C {lab_pin.sym} 1300 600 0 0 {name=l106 lab=vdd}
T {1 fin: stage 1} 1320 640 0 0 0.15 0.15 {}
C {pfet.sym} 1600 600 0 0 {name=N25 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 570 0 0 {name=l107 lab=f_u}
C {lab_pin.sym} 1580 600 0 0 {name=l108 lab=rb}
C {lab_pin.sym} 1620 630 0 0 {name=l109 lab=f_x}
C {lab_pin.sym} 1620 600 0 0 {name=l110 lab=vdd}
T {1 fin: clock next to x, no charge sharing} 1640 640 0 0 0.15 0.15 {}
C {nfet.sym} 1920 600 0 0 {name=N26 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 570 0 0 {name=l111 lab=f_x}
C {lab_pin.sym} 1900 600 0 0 {name=l112 lab=bad}
C {lab_pin.sym} 1940 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=l114 lab=vss}
T {1 fin: stage 1} 1960 640 0 0 0.15 0.15 {}
C {pfet.sym} 2240 600 0 0 {name=N27 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l116 lab=rb}
C {lab_pin.sym} 2260 630 0 0 {name=l117 lab=f_y}
C {lab_pin.sym} 2260 600 0 0 {name=l118 lab=vdd}
T {1 fin: precharge} 2280 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N28 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l119 lab=f_y}
C {lab_pin.sym} -20 800 0 0 {name=l120 lab=f_x}
C {lab_pin.sym} 20 830 0 0 {name=l121 lab=f_s}
C {lab_pin.sym} 20 800 0 0 {name=l122 lab=vss}
T {1 fin: evaluate} 40 840 0 0 0.15 0.15 {}
C {nfet.sym} 320 800 0 0 {name=N29 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l123 lab=f_s}
C {lab_pin.sym} 300 800 0 0 {name=l124 lab=rb}
C {lab_pin.sym} 340 830 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l126 lab=vss}
T {1 fin: stacked with the evaluate device} 360 840 0 0 0.15 0.15 {}
C {pfet.sym} 640 800 0 0 {name=N30 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 770 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l128 lab=f_y}
C {lab_pin.sym} 660 830 0 0 {name=l129 lab=phase_ok}
C {lab_pin.sym} 660 800 0 0 {name=l130 lab=vdd}
T {2 fins: drives the control logic input} 680 840 0 0 0.15 0.15 {}
C {nfet.sym} 960 800 0 0 {name=N31 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 770 0 0 {name=l131 lab=phase_ok}
C {lab_pin.sym} 940 800 0 0 {name=l132 lab=rb}
C {lab_pin.sym} 980 830 0 0 {name=l133 lab=f_t}
C {lab_pin.sym} 980 800 0 0 {name=l134 lab=vss}
T {2 fins: clock next to the output, no charge sharing} 1000 840 0 0 0.15 0.15 {}
C {nfet.sym} 1280 800 0 0 {name=N32 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l135 lab=f_t}
C {lab_pin.sym} 1260 800 0 0 {name=l136 lab=f_y}
C {lab_pin.sym} 1300 830 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l138 lab=vss}
T {2 fins: drives the control logic input} 1320 840 0 0 0.15 0.15 {}
T {bad is cleared after each sample on the falling ref edge and set by an up or dn pulse longer than the threshold.} 0 -400 0 0 0.2 0.2 {}
