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
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=upb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 fin: complement for the xor} 60 40 0 0 0.15 0.15 {}
C {pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=up}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=upb}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {1 fin: complement for the xor} 380 40 0 0 0.15 0.15 {}
C {nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=dnb}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {1 fin: complement for the xor} 700 40 0 0 0.15 0.15 {}
C {pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=dnb}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {1 fin: complement for the xor} 1020 40 0 0 0.15 0.15 {}
C {nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=up}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {2 fins: xnor pull-down} 1340 40 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N6 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {2 fins: xnor pull-down} 1660 40 0 0 0.15 0.15 {}
C {nfet.sym} 1920 0 0 0 {name=N7 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {2 fins: xnor pull-down} 1980 40 0 0 0.15 0.15 {}
C {nfet.sym} 2240 0 0 0 {name=N8 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {2 fins: xnor pull-down} 2300 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=up}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=x3}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {2 fins: xnor pull-up} 60 240 0 0 0.15 0.15 {}
C {pfet.sym} 320 200 0 0 {name=N10 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=dnb}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vdd}
T {2 fins: xnor pull-up} 380 240 0 0 0.15 0.15 {}
C {pfet.sym} 640 200 0 0 {name=N11 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=x3}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vdd}
T {2 fins: xnor pull-up} 700 240 0 0 0.15 0.15 {}
C {pfet.sym} 960 200 0 0 {name=N12 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=x3}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=xn}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vdd}
T {2 fins: xnor pull-up} 1020 240 0 0 0.15 0.15 {}
C {nfet.sym} 1280 200 0 0 {name=N13 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=e}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=xn}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {2 fins: drives the RC and the direct path} 1340 240 0 0 0.15 0.15 {}
C {pfet.sym} 1600 200 0 0 {name=N14 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=e}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vdd}
T {2 fins: drives the RC and the direct path} 1660 240 0 0 0.15 0.15 {}
C {nfet.sym} 1920 200 0 0 {name=N15 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=e1}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=e}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vss}
T {1 fin: direct path, matches the threshold inverter} 1980 240 0 0 0.15 0.15 {}
C {pfet.sym} 2240 200 0 0 {name=N16 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=e}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=e1}
C {lab_pin.sym} 2260 200 0 0 {name=l64 lab=vdd}
T {1 fin: direct path, matches the threshold inverter} 2300 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=e2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=e1}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {2 fins: direct path, matches the delayed path} 60 440 0 0 0.15 0.15 {}
C {pfet.sym} 320 400 0 0 {name=N18 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=e1}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=e2}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=vdd}
T {2 fins: direct path, matches the delayed path} 380 440 0 0 0.15 0.15 {}
C {res.sym} 640 400 0 0 {name=R1 value=\{18k*rfac\}}
C {lab_pin.sym} 640 370 0 0 {name=l73 lab=e}
C {lab_pin.sym} 640 430 0 0 {name=l74 lab=c}
T {18k with 24 fins of PMOS gate capacitance: sets the 40 ps width threshold} 700 440 0 0 0.15 0.15 {}
C {pfet.sym} 960 400 0 0 {name=N19 model=pmos_slvt nfin=12 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l76 lab=c}
C {lab_pin.sym} 980 430 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l78 lab=vdd}
T {PMOS gate capacitor, inverted over 0 to vdd/2} 1020 440 0 0 0.15 0.15 {}
C {pfet.sym} 1280 400 0 0 {name=N20 model=pmos_slvt nfin=12 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l80 lab=c}
C {lab_pin.sym} 1300 430 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1300 400 0 0 {name=l82 lab=vdd}
T {PMOS gate capacitor, inverted over 0 to vdd/2} 1340 440 0 0 0.15 0.15 {}
C {nfet.sym} 1600 400 0 0 {name=N21 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 370 0 0 {name=l83 lab=cb}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=c}
C {lab_pin.sym} 1620 430 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l86 lab=vss}
T {1 fin: threshold near vdd/2} 1660 440 0 0 0.15 0.15 {}
C {pfet.sym} 1920 400 0 0 {name=N22 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1900 400 0 0 {name=l88 lab=c}
C {lab_pin.sym} 1940 430 0 0 {name=l89 lab=cb}
C {lab_pin.sym} 1940 400 0 0 {name=l90 lab=vdd}
T {1 fin: threshold near vdd/2} 1980 440 0 0 0.15 0.15 {}
C {nfet.sym} 2240 400 0 0 {name=N23 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2260 370 0 0 {name=l91 lab=cd}
C {lab_pin.sym} 2220 400 0 0 {name=l92 lab=cb}
C {lab_pin.sym} 2260 430 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2260 400 0 0 {name=l94 lab=vss}
T {2 fins: delayed path} 2300 440 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N24 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=cb}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=cd}
C {lab_pin.sym} 20 600 0 0 {name=l98 lab=vdd}
T {2 fins: delayed path} 60 640 0 0 0.15 0.15 {}
C {nfet.sym} 320 600 0 0 {name=N25 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l99 lab=ok}
C {lab_pin.sym} 300 600 0 0 {name=l100 lab=e2}
C {lab_pin.sym} 340 630 0 0 {name=l101 lab=ks}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=vss}
T {2 fins: discharge beats the stacked keeper} 380 640 0 0 0.15 0.15 {}
C {nfet.sym} 640 600 0 0 {name=N26 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l103 lab=ks}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=cd}
C {lab_pin.sym} 660 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l106 lab=vss}
T {2 fins: discharge beats the stacked keeper} 700 640 0 0 0.15 0.15 {}
C {pfet.sym} 960 600 0 0 {name=N27 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l108 lab=clrb}
C {lab_pin.sym} 980 630 0 0 {name=l109 lab=ok}
C {lab_pin.sym} 980 600 0 0 {name=l110 lab=vdd}
T {2 fins: raises ok within the clear pulse} 1020 640 0 0 0.15 0.15 {}
C {nfet.sym} 1280 600 0 0 {name=N28 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l111 lab=okb}
C {lab_pin.sym} 1260 600 0 0 {name=l112 lab=ok}
C {lab_pin.sym} 1300 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l114 lab=vss}
T {1 fin: keeper sense} 1340 640 0 0 0.15 0.15 {}
C {pfet.sym} 1600 600 0 0 {name=N29 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=ok}
C {lab_pin.sym} 1620 630 0 0 {name=l117 lab=okb}
C {lab_pin.sym} 1620 600 0 0 {name=l118 lab=vdd}
T {1 fin: keeper sense} 1660 640 0 0 0.15 0.15 {}
C {pfet.sym} 1920 600 0 0 {name=N30 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l120 lab=okb}
C {lab_pin.sym} 1940 630 0 0 {name=l121 lab=kp}
C {lab_pin.sym} 1940 600 0 0 {name=l122 lab=vdd}
T {1 fin stacked: weak keeper} 1980 640 0 0 0.15 0.15 {}
C {pfet.sym} 2240 600 0 0 {name=N31 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 570 0 0 {name=l123 lab=kp}
C {lab_pin.sym} 2220 600 0 0 {name=l124 lab=okb}
C {lab_pin.sym} 2260 630 0 0 {name=l125 lab=ok}
C {lab_pin.sym} 2260 600 0 0 {name=l126 lab=vdd}
T {1 fin stacked: weak keeper} 2300 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N32 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l127 lab=kn}
C {lab_pin.sym} -20 800 0 0 {name=l128 lab=okb}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l130 lab=vss}
T {1 fin stacked: weak keeper} 60 840 0 0 0.15 0.15 {}
C {nfet.sym} 320 800 0 0 {name=N33 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l131 lab=ok}
C {lab_pin.sym} 300 800 0 0 {name=l132 lab=okb}
C {lab_pin.sym} 340 830 0 0 {name=l133 lab=kn}
C {lab_pin.sym} 340 800 0 0 {name=l134 lab=vss}
T {1 fin stacked: weak keeper} 380 840 0 0 0.15 0.15 {}
C {nfet.sym} 640 800 0 0 {name=N34 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 660 770 0 0 {name=l135 lab=rd1}
C {lab_pin.sym} 620 800 0 0 {name=l136 lab=ref}
C {lab_pin.sym} 660 830 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l138 lab=vss}
T {1 fin: ref buffer} 700 840 0 0 0.15 0.15 {}
C {pfet.sym} 960 800 0 0 {name=N35 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 980 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l140 lab=ref}
C {lab_pin.sym} 980 830 0 0 {name=l141 lab=rd1}
C {lab_pin.sym} 980 800 0 0 {name=l142 lab=vdd}
T {1 fin: ref buffer} 1020 840 0 0 0.15 0.15 {}
C {nfet.sym} 1280 800 0 0 {name=N36 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l143 lab=rd2}
C {lab_pin.sym} 1260 800 0 0 {name=l144 lab=rd1}
C {lab_pin.sym} 1300 830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l146 lab=vss}
T {1 fin rvt: clear pulse delay} 1340 840 0 0 0.15 0.15 {}
C {pfet.sym} 1600 800 0 0 {name=N37 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1620 770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l148 lab=rd1}
C {lab_pin.sym} 1620 830 0 0 {name=l149 lab=rd2}
C {lab_pin.sym} 1620 800 0 0 {name=l150 lab=vdd}
T {1 fin rvt: clear pulse delay} 1660 840 0 0 0.15 0.15 {}
C {nfet.sym} 1920 800 0 0 {name=N38 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1940 770 0 0 {name=l151 lab=rd3}
C {lab_pin.sym} 1900 800 0 0 {name=l152 lab=rd2}
C {lab_pin.sym} 1940 830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1940 800 0 0 {name=l154 lab=vss}
T {1 fin rvt: clear pulse delay} 1980 840 0 0 0.15 0.15 {}
C {pfet.sym} 2240 800 0 0 {name=N39 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2260 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2220 800 0 0 {name=l156 lab=rd2}
C {lab_pin.sym} 2260 830 0 0 {name=l157 lab=rd3}
C {lab_pin.sym} 2260 800 0 0 {name=l158 lab=vdd}
T {1 fin rvt: clear pulse delay} 2300 840 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=N40 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l159 lab=rd4}
C {lab_pin.sym} -20 1000 0 0 {name=l160 lab=rd3}
C {lab_pin.sym} 20 1030 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l162 lab=vss}
T {1 fin rvt: clear pulse delay} 60 1040 0 0 0.15 0.15 {}
C {pfet.sym} 320 1000 0 0 {name=N41 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 340 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 300 1000 0 0 {name=l164 lab=rd3}
C {lab_pin.sym} 340 1030 0 0 {name=l165 lab=rd4}
C {lab_pin.sym} 340 1000 0 0 {name=l166 lab=vdd}
T {1 fin rvt: clear pulse delay} 380 1040 0 0 0.15 0.15 {}
C {nfet.sym} 640 1000 0 0 {name=N42 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 660 970 0 0 {name=l167 lab=rd5}
C {lab_pin.sym} 620 1000 0 0 {name=l168 lab=rd4}
C {lab_pin.sym} 660 1030 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l170 lab=vss}
T {1 fin rvt: clear pulse delay} 700 1040 0 0 0.15 0.15 {}
C {pfet.sym} 960 1000 0 0 {name=N43 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 980 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l172 lab=rd4}
C {lab_pin.sym} 980 1030 0 0 {name=l173 lab=rd5}
C {lab_pin.sym} 980 1000 0 0 {name=l174 lab=vdd}
T {1 fin rvt: clear pulse delay} 1020 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1000 0 0 {name=N44 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l175 lab=rd6}
C {lab_pin.sym} 1260 1000 0 0 {name=l176 lab=rd5}
C {lab_pin.sym} 1300 1030 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1300 1000 0 0 {name=l178 lab=vss}
T {1 fin rvt: clear pulse delay} 1340 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1000 0 0 {name=N45 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1620 970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l180 lab=rd5}
C {lab_pin.sym} 1620 1030 0 0 {name=l181 lab=rd6}
C {lab_pin.sym} 1620 1000 0 0 {name=l182 lab=vdd}
T {1 fin rvt: clear pulse delay} 1660 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1920 1000 0 0 {name=N46 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1940 970 0 0 {name=l183 lab=rd7}
C {lab_pin.sym} 1900 1000 0 0 {name=l184 lab=rd6}
C {lab_pin.sym} 1940 1030 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1940 1000 0 0 {name=l186 lab=vss}
T {1 fin rvt: clear pulse delay} 1980 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2240 1000 0 0 {name=N47 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2260 970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2220 1000 0 0 {name=l188 lab=rd6}
C {lab_pin.sym} 2260 1030 0 0 {name=l189 lab=rd7}
C {lab_pin.sym} 2260 1000 0 0 {name=l190 lab=vdd}
T {1 fin rvt: clear pulse delay} 2300 1040 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N48 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l191 lab=rd8}
C {lab_pin.sym} -20 1200 0 0 {name=l192 lab=rd7}
C {lab_pin.sym} 20 1230 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l194 lab=vss}
T {1 fin rvt: clear pulse delay} 60 1240 0 0 0.15 0.15 {}
C {pfet.sym} 320 1200 0 0 {name=N49 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 340 1170 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=l196 lab=rd7}
C {lab_pin.sym} 340 1230 0 0 {name=l197 lab=rd8}
C {lab_pin.sym} 340 1200 0 0 {name=l198 lab=vdd}
T {1 fin rvt: clear pulse delay} 380 1240 0 0 0.15 0.15 {}
C {nfet.sym} 640 1200 0 0 {name=N50 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 660 1170 0 0 {name=l199 lab=rd9}
C {lab_pin.sym} 620 1200 0 0 {name=l200 lab=rd8}
C {lab_pin.sym} 660 1230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 660 1200 0 0 {name=l202 lab=vss}
T {1 fin rvt: clear pulse delay} 700 1240 0 0 0.15 0.15 {}
C {pfet.sym} 960 1200 0 0 {name=N51 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 980 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l204 lab=rd8}
C {lab_pin.sym} 980 1230 0 0 {name=l205 lab=rd9}
C {lab_pin.sym} 980 1200 0 0 {name=l206 lab=vdd}
T {1 fin rvt: clear pulse delay} 1020 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1200 0 0 {name=N52 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l207 lab=rd10}
C {lab_pin.sym} 1260 1200 0 0 {name=l208 lab=rd9}
C {lab_pin.sym} 1300 1230 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1300 1200 0 0 {name=l210 lab=vss}
T {1 fin rvt: clear pulse delay} 1340 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1200 0 0 {name=N53 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l212 lab=rd9}
C {lab_pin.sym} 1620 1230 0 0 {name=l213 lab=rd10}
C {lab_pin.sym} 1620 1200 0 0 {name=l214 lab=vdd}
T {1 fin rvt: clear pulse delay} 1660 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1920 1200 0 0 {name=N54 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 1170 0 0 {name=l215 lab=cn_s0}
C {lab_pin.sym} 1900 1200 0 0 {name=l216 lab=rd10}
C {lab_pin.sym} 1940 1230 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1940 1200 0 0 {name=l218 lab=vss}
T {1 fin: clear pulse after the sample} 1980 1240 0 0 0.15 0.15 {}
C {nfet.sym} 2240 1200 0 0 {name=N55 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 1170 0 0 {name=l219 lab=clrb}
C {lab_pin.sym} 2220 1200 0 0 {name=l220 lab=rd5}
C {lab_pin.sym} 2260 1230 0 0 {name=l221 lab=cn_s0}
C {lab_pin.sym} 2260 1200 0 0 {name=l222 lab=vss}
T {1 fin: clear pulse after the sample} 2300 1240 0 0 0.15 0.15 {}
C {pfet.sym} 0 1400 0 0 {name=N56 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l224 lab=rd5}
C {lab_pin.sym} 20 1430 0 0 {name=l225 lab=clrb}
C {lab_pin.sym} 20 1400 0 0 {name=l226 lab=vdd}
T {1 fin: clear pulse after the sample} 60 1440 0 0 0.15 0.15 {}
C {pfet.sym} 320 1400 0 0 {name=N57 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 1370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 300 1400 0 0 {name=l228 lab=rd10}
C {lab_pin.sym} 340 1430 0 0 {name=l229 lab=clrb}
C {lab_pin.sym} 340 1400 0 0 {name=l230 lab=vdd}
T {1 fin: clear pulse after the sample} 380 1440 0 0 0.15 0.15 {}
C {nfet.sym} 640 1400 0 0 {name=N58 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 660 1370 0 0 {name=l231 lab=m}
C {lab_pin.sym} 620 1400 0 0 {name=l232 lab=rd2}
C {lab_pin.sym} 660 1430 0 0 {name=l233 lab=ok}
C {lab_pin.sym} 660 1400 0 0 {name=l234 lab=vss}
T {1 fin: master open while ref is high} 700 1440 0 0 0.15 0.15 {}
C {pfet.sym} 960 1400 0 0 {name=N59 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 980 1370 0 0 {name=l235 lab=ok}
C {lab_pin.sym} 940 1400 0 0 {name=l236 lab=rd1}
C {lab_pin.sym} 980 1430 0 0 {name=l237 lab=m}
C {lab_pin.sym} 980 1400 0 0 {name=l238 lab=vdd}
T {1 fin: master open while ref is high} 1020 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1400 0 0 {name=N60 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l239 lab=mb}
C {lab_pin.sym} 1260 1400 0 0 {name=l240 lab=m}
C {lab_pin.sym} 1300 1430 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1300 1400 0 0 {name=l242 lab=vss}
T {1 fin: master} 1340 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1400 0 0 {name=N61 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 1370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l244 lab=m}
C {lab_pin.sym} 1620 1430 0 0 {name=l245 lab=mb}
C {lab_pin.sym} 1620 1400 0 0 {name=l246 lab=vdd}
T {1 fin: master} 1660 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1920 1400 0 0 {name=N62 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 1370 0 0 {name=l247 lab=mf}
C {lab_pin.sym} 1900 1400 0 0 {name=l248 lab=mb}
C {lab_pin.sym} 1940 1430 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1940 1400 0 0 {name=l250 lab=vss}
T {1 fin: master feedback} 1980 1440 0 0 0.15 0.15 {}
C {pfet.sym} 2240 1400 0 0 {name=N63 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 1370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2220 1400 0 0 {name=l252 lab=mb}
C {lab_pin.sym} 2260 1430 0 0 {name=l253 lab=mf}
C {lab_pin.sym} 2260 1400 0 0 {name=l254 lab=vdd}
T {1 fin: master feedback} 2300 1440 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=N64 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 1570 0 0 {name=l255 lab=m}
C {lab_pin.sym} -20 1600 0 0 {name=l256 lab=rd1}
C {lab_pin.sym} 20 1630 0 0 {name=l257 lab=mf}
C {lab_pin.sym} 20 1600 0 0 {name=l258 lab=vss}
T {1 fin: master hold} 60 1640 0 0 0.15 0.15 {}
C {pfet.sym} 320 1600 0 0 {name=N65 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 1570 0 0 {name=l259 lab=mf}
C {lab_pin.sym} 300 1600 0 0 {name=l260 lab=rd2}
C {lab_pin.sym} 340 1630 0 0 {name=l261 lab=m}
C {lab_pin.sym} 340 1600 0 0 {name=l262 lab=vdd}
T {1 fin: master hold} 380 1640 0 0 0.15 0.15 {}
C {nfet.sym} 640 1600 0 0 {name=N66 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 660 1570 0 0 {name=l263 lab=s}
C {lab_pin.sym} 620 1600 0 0 {name=l264 lab=rd1}
C {lab_pin.sym} 660 1630 0 0 {name=l265 lab=mb}
C {lab_pin.sym} 660 1600 0 0 {name=l266 lab=vss}
T {1 fin: slave open while ref is low} 700 1640 0 0 0.15 0.15 {}
C {pfet.sym} 960 1600 0 0 {name=N67 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 980 1570 0 0 {name=l267 lab=mb}
C {lab_pin.sym} 940 1600 0 0 {name=l268 lab=rd2}
C {lab_pin.sym} 980 1630 0 0 {name=l269 lab=s}
C {lab_pin.sym} 980 1600 0 0 {name=l270 lab=vdd}
T {1 fin: slave open while ref is low} 1020 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1600 0 0 {name=N68 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l271 lab=phase_ok}
C {lab_pin.sym} 1260 1600 0 0 {name=l272 lab=s}
C {lab_pin.sym} 1300 1630 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1300 1600 0 0 {name=l274 lab=vss}
T {2 fins: drives the control logic input} 1340 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1600 0 0 {name=N69 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l276 lab=s}
C {lab_pin.sym} 1620 1630 0 0 {name=l277 lab=phase_ok}
C {lab_pin.sym} 1620 1600 0 0 {name=l278 lab=vdd}
T {2 fins: drives the control logic input} 1660 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1920 1600 0 0 {name=N70 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 1570 0 0 {name=l279 lab=sf}
C {lab_pin.sym} 1900 1600 0 0 {name=l280 lab=phase_ok}
C {lab_pin.sym} 1940 1630 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 1940 1600 0 0 {name=l282 lab=vss}
T {1 fin: slave feedback} 1980 1640 0 0 0.15 0.15 {}
C {pfet.sym} 2240 1600 0 0 {name=N71 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 1570 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2220 1600 0 0 {name=l284 lab=phase_ok}
C {lab_pin.sym} 2260 1630 0 0 {name=l285 lab=sf}
C {lab_pin.sym} 2260 1600 0 0 {name=l286 lab=vdd}
T {1 fin: slave feedback} 2300 1640 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=N72 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 20 1770 0 0 {name=l287 lab=s}
C {lab_pin.sym} -20 1800 0 0 {name=l288 lab=rd2}
C {lab_pin.sym} 20 1830 0 0 {name=l289 lab=sf}
C {lab_pin.sym} 20 1800 0 0 {name=l290 lab=vss}
T {1 fin: slave hold} 60 1840 0 0 0.15 0.15 {}
C {pfet.sym} 320 1800 0 0 {name=N73 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 340 1770 0 0 {name=l291 lab=sf}
C {lab_pin.sym} 300 1800 0 0 {name=l292 lab=rd1}
C {lab_pin.sym} 340 1830 0 0 {name=l293 lab=s}
C {lab_pin.sym} 340 1800 0 0 {name=l294 lab=vdd}
T {1 fin: slave hold} 380 1840 0 0 0.15 0.15 {}
