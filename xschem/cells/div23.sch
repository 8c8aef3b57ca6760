v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_fi lab=fi}
C {opin.sym} 120 -200 0 0 {name=p_fo lab=fo}
C {ipin.sym} 240 -200 0 0 {name=p_modin lab=modin}
C {opin.sym} 360 -200 0 0 {name=p_modout lab=modout}
C {ipin.sym} 480 -200 0 0 {name=p_p lab=p}
C {iopin.sym} 600 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 720 -200 0 0 {name=p_vss lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mp_s0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 fin: changes once an output cycle} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 320 0 0 0 {name=N2 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=mpb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=modin}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=mp_s0}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {1 fin: changes once an output cycle} 380 40 0 0 0.15 0.15 {}
C {pfet.sym} 640 0 0 0 {name=N3 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=modin}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=mpb}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {1 fin: changes once an output cycle} 700 40 0 0 0.15 0.15 {}
C {pfet.sym} 960 0 0 0 {name=N4 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=p}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=mpb}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {1 fin: changes once an output cycle} 1020 40 0 0 0.15 0.15 {}
C {pfet.sym} 1280 0 0 0 {name=N5 model=pmos_slvt nfin=3 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=a_n1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=fi}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=a_x}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {3 fins: stage 1 evaluates in the low half period} 1340 40 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=N6 model=pmos_slvt nfin=3 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=a_n1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {3 fins: toggle path, the speed limit} 1660 40 0 0 0.15 0.15 {}
C {pfet.sym} 1920 0 0 0 {name=N7 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=bb}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=a_s}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {2 fins: swallow path} 1980 40 0 0 0.15 0.15 {}
C {pfet.sym} 2240 0 0 0 {name=N8 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=a_s}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=mpb}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=a_n1}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {2 fins: swallow path} 2300 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=a_x}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ab}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=a_t}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {2 fins: toggle path} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 320 200 0 0 {name=N10 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=a_t}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=bb}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vss}
T {2 fins: swallow path} 380 240 0 0 0.15 0.15 {}
C {nfet.sym} 640 200 0 0 {name=N11 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=a_t}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=mpb}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vss}
T {2 fins: swallow path} 700 240 0 0 0.15 0.15 {}
C {pfet.sym} 960 200 0 0 {name=N12 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=fi}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=a_y}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vdd}
T {2 fins: precharge in half a period} 1020 240 0 0 0.15 0.15 {}
C {nfet.sym} 1280 200 0 0 {name=N13 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=a_y}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=a_x}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=a_n2}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {2 fins: evaluate within the high phase} 1340 240 0 0 0.15 0.15 {}
C {nfet.sym} 1600 200 0 0 {name=N14 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=a_n2}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=fi}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vss}
T {2 fins: stacked with the evaluate device} 1660 240 0 0 0.15 0.15 {}
C {pfet.sym} 1920 200 0 0 {name=N15 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=a_y}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=ab}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vdd}
T {2 fins: stage 3 drives the feedback} 1980 240 0 0 0.15 0.15 {}
C {nfet.sym} 2240 200 0 0 {name=N16 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=ab}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=a_y}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=a_n3}
C {lab_pin.sym} 2260 200 0 0 {name=l64 lab=vss}
T {2 fins: stage 3 pull-down} 2300 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=a_n3}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=fi}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {2 fins: stacked with stage 3 pull-down} 60 440 0 0 0.15 0.15 {}
C {nfet.sym} 320 400 0 0 {name=N18 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=fo}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=ab}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=vss}
T {2 fins: output inverter} 380 440 0 0 0.15 0.15 {}
C {pfet.sym} 640 400 0 0 {name=N19 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=ab}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=fo}
C {lab_pin.sym} 660 400 0 0 {name=l76 lab=vdd}
T {2 fins: output inverter} 700 440 0 0 0.15 0.15 {}
C {pfet.sym} 960 400 0 0 {name=N20 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=fo}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=a_k1}
C {lab_pin.sym} 980 400 0 0 {name=l80 lab=vdd}
T {1 fin stacked: weak keeper for a stopped clock} 1020 440 0 0 0.15 0.15 {}
C {pfet.sym} 1280 400 0 0 {name=N21 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l81 lab=a_k1}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=fo}
C {lab_pin.sym} 1300 430 0 0 {name=l83 lab=ab}
C {lab_pin.sym} 1300 400 0 0 {name=l84 lab=vdd}
T {1 fin stacked: weak keeper} 1340 440 0 0 0.15 0.15 {}
C {nfet.sym} 1600 400 0 0 {name=N22 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=a_k2}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=fo}
C {lab_pin.sym} 1620 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l88 lab=vss}
T {1 fin stacked: weak keeper} 1660 440 0 0 0.15 0.15 {}
C {nfet.sym} 1920 400 0 0 {name=N23 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1940 370 0 0 {name=l89 lab=ab}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=fo}
C {lab_pin.sym} 1940 430 0 0 {name=l91 lab=a_k2}
C {lab_pin.sym} 1940 400 0 0 {name=l92 lab=vss}
T {1 fin stacked: weak keeper} 1980 440 0 0 0.15 0.15 {}
C {pfet.sym} 2240 400 0 0 {name=N24 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=b_n1}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=fi}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=b_x}
C {lab_pin.sym} 2260 400 0 0 {name=l96 lab=vdd}
T {2 fins: stage 1 clock} 2300 440 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N25 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=ab}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=b_n1}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
T {2 fins: stage 1} 60 640 0 0 0.15 0.15 {}
C {nfet.sym} 320 600 0 0 {name=N26 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l101 lab=b_x}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=ab}
C {lab_pin.sym} 340 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l104 lab=vss}
T {1 fin: stage 1} 380 640 0 0 0.15 0.15 {}
C {pfet.sym} 640 600 0 0 {name=N27 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=fi}
C {lab_pin.sym} 660 630 0 0 {name=l107 lab=b_y}
C {lab_pin.sym} 660 600 0 0 {name=l108 lab=vdd}
T {2 fins: precharge in half a period} 700 640 0 0 0.15 0.15 {}
C {nfet.sym} 960 600 0 0 {name=N28 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 980 570 0 0 {name=l109 lab=b_y}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=b_x}
C {lab_pin.sym} 980 630 0 0 {name=l111 lab=b_n2}
C {lab_pin.sym} 980 600 0 0 {name=l112 lab=vss}
T {2 fins: evaluate within the high phase} 1020 640 0 0 0.15 0.15 {}
C {nfet.sym} 1280 600 0 0 {name=N29 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l113 lab=b_n2}
C {lab_pin.sym} 1260 600 0 0 {name=l114 lab=fi}
C {lab_pin.sym} 1300 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l116 lab=vss}
T {2 fins: stacked with the evaluate device} 1340 640 0 0 0.15 0.15 {}
C {pfet.sym} 1600 600 0 0 {name=N30 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1620 570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=b_y}
C {lab_pin.sym} 1620 630 0 0 {name=l119 lab=b}
C {lab_pin.sym} 1620 600 0 0 {name=l120 lab=vdd}
T {2 fins: stage 3 drives the feedback} 1660 640 0 0 0.15 0.15 {}
C {nfet.sym} 1920 600 0 0 {name=N31 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1940 570 0 0 {name=l121 lab=b}
C {lab_pin.sym} 1900 600 0 0 {name=l122 lab=b_y}
C {lab_pin.sym} 1940 630 0 0 {name=l123 lab=b_n3}
C {lab_pin.sym} 1940 600 0 0 {name=l124 lab=vss}
T {2 fins: stage 3 pull-down} 1980 640 0 0 0.15 0.15 {}
C {nfet.sym} 2240 600 0 0 {name=N32 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 2260 570 0 0 {name=l125 lab=b_n3}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=fi}
C {lab_pin.sym} 2260 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 600 0 0 {name=l128 lab=vss}
T {2 fins: stacked with stage 3 pull-down} 2300 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N33 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=bb}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=b}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {2 fins: output inverter} 60 840 0 0 0.15 0.15 {}
C {pfet.sym} 320 800 0 0 {name=N34 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l134 lab=b}
C {lab_pin.sym} 340 830 0 0 {name=l135 lab=bb}
C {lab_pin.sym} 340 800 0 0 {name=l136 lab=vdd}
T {2 fins: output inverter} 380 840 0 0 0.15 0.15 {}
C {pfet.sym} 640 800 0 0 {name=N35 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 660 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=bb}
C {lab_pin.sym} 660 830 0 0 {name=l139 lab=b_k1}
C {lab_pin.sym} 660 800 0 0 {name=l140 lab=vdd}
T {1 fin stacked: weak keeper for a stopped clock} 700 840 0 0 0.15 0.15 {}
C {pfet.sym} 960 800 0 0 {name=N36 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 980 770 0 0 {name=l141 lab=b_k1}
C {lab_pin.sym} 940 800 0 0 {name=l142 lab=bb}
C {lab_pin.sym} 980 830 0 0 {name=l143 lab=b}
C {lab_pin.sym} 980 800 0 0 {name=l144 lab=vdd}
T {1 fin stacked: weak keeper} 1020 840 0 0 0.15 0.15 {}
C {nfet.sym} 1280 800 0 0 {name=N37 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l145 lab=b_k2}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=bb}
C {lab_pin.sym} 1300 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l148 lab=vss}
T {1 fin stacked: weak keeper} 1340 840 0 0 0.15 0.15 {}
C {nfet.sym} 1600 800 0 0 {name=N38 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1620 770 0 0 {name=l149 lab=b}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=bb}
C {lab_pin.sym} 1620 830 0 0 {name=l151 lab=b_k2}
C {lab_pin.sym} 1620 800 0 0 {name=l152 lab=vss}
T {1 fin stacked: weak keeper} 1660 840 0 0 0.15 0.15 {}
C {pfet.sym} 1920 800 0 0 {name=N39 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1940 770 0 0 {name=l153 lab=m_n1}
C {lab_pin.sym} 1900 800 0 0 {name=l154 lab=fi}
C {lab_pin.sym} 1940 830 0 0 {name=l155 lab=m_x}
C {lab_pin.sym} 1940 800 0 0 {name=l156 lab=vdd}
T {2 fins: stage 1 clock} 1980 840 0 0 0.15 0.15 {}
C {pfet.sym} 2240 800 0 0 {name=N40 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 2260 770 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2220 800 0 0 {name=l158 lab=modin}
C {lab_pin.sym} 2260 830 0 0 {name=l159 lab=m_n1}
C {lab_pin.sym} 2260 800 0 0 {name=l160 lab=vdd}
T {2 fins: stage 1} 2300 840 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=N41 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=b}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=m_n1}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
T {2 fins: stage 1} 60 1040 0 0 0.15 0.15 {}
C {nfet.sym} 320 1000 0 0 {name=N42 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 340 970 0 0 {name=l165 lab=m_x}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=modin}
C {lab_pin.sym} 340 1030 0 0 {name=l167 lab=m_t}
C {lab_pin.sym} 340 1000 0 0 {name=l168 lab=vss}
T {2 fins: stage 1} 380 1040 0 0 0.15 0.15 {}
C {nfet.sym} 640 1000 0 0 {name=N43 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=m_t}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=b}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l172 lab=vss}
T {2 fins: stage 1} 700 1040 0 0 0.15 0.15 {}
C {pfet.sym} 960 1000 0 0 {name=N44 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=fi}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=m_y}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=vdd}
T {2 fins: precharge in half a period} 1020 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1000 0 0 {name=N45 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l177 lab=m_y}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=m_x}
C {lab_pin.sym} 1300 1030 0 0 {name=l179 lab=m_n2}
C {lab_pin.sym} 1300 1000 0 0 {name=l180 lab=vss}
T {2 fins: evaluate within the high phase} 1340 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1000 0 0 {name=N46 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=m_n2}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=fi}
C {lab_pin.sym} 1620 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=vss}
T {2 fins: stacked with the evaluate device} 1660 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1920 1000 0 0 {name=N47 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=m_y}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=mb}
C {lab_pin.sym} 1940 1000 0 0 {name=l188 lab=vdd}
T {2 fins: stage 3 drives the feedback} 1980 1040 0 0 0.15 0.15 {}
C {nfet.sym} 2240 1000 0 0 {name=N48 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=mb}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=m_y}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=m_n3}
C {lab_pin.sym} 2260 1000 0 0 {name=l192 lab=vss}
T {2 fins: stage 3 pull-down} 2300 1040 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N49 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=m_n3}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=fi}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
T {2 fins: stacked with stage 3 pull-down} 60 1240 0 0 0.15 0.15 {}
C {nfet.sym} 320 1200 0 0 {name=N50 model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 340 1170 0 0 {name=l197 lab=modout}
C {lab_pin.sym} 300 1200 0 0 {name=l198 lab=mb}
C {lab_pin.sym} 340 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l200 lab=vss}
T {2 fins: output inverter} 380 1240 0 0 0.15 0.15 {}
C {pfet.sym} 640 1200 0 0 {name=N51 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 660 1170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l202 lab=mb}
C {lab_pin.sym} 660 1230 0 0 {name=l203 lab=modout}
C {lab_pin.sym} 660 1200 0 0 {name=l204 lab=vdd}
T {2 fins: output inverter} 700 1240 0 0 0.15 0.15 {}
C {pfet.sym} 960 1200 0 0 {name=N52 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 980 1170 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l206 lab=modout}
C {lab_pin.sym} 980 1230 0 0 {name=l207 lab=m_k1}
C {lab_pin.sym} 980 1200 0 0 {name=l208 lab=vdd}
T {1 fin stacked: weak keeper for a stopped clock} 1020 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1280 1200 0 0 {name=N53 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l209 lab=m_k1}
C {lab_pin.sym} 1260 1200 0 0 {name=l210 lab=modout}
C {lab_pin.sym} 1300 1230 0 0 {name=l211 lab=mb}
C {lab_pin.sym} 1300 1200 0 0 {name=l212 lab=vdd}
T {1 fin stacked: weak keeper} 1340 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1200 0 0 {name=N54 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l213 lab=m_k2}
C {lab_pin.sym} 1580 1200 0 0 {name=l214 lab=modout}
C {lab_pin.sym} 1620 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l216 lab=vss}
T {1 fin stacked: weak keeper} 1660 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1920 1200 0 0 {name=N55 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1940 1170 0 0 {name=l217 lab=mb}
C {lab_pin.sym} 1900 1200 0 0 {name=l218 lab=modout}
C {lab_pin.sym} 1940 1230 0 0 {name=l219 lab=m_k2}
C {lab_pin.sym} 1940 1200 0 0 {name=l220 lab=vss}
T {1 fin stacked: weak keeper} 1980 1240 0 0 0.15 0.15 {}
