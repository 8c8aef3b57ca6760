v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_ref lab=ref}
C {ipin.sym} 120 -200 0 0 {name=p_fb lab=fb}
C {ipin.sym} 180 -200 0 0 {name=p_en lab=en}
C {opin.sym} 240 -200 0 0 {name=p_up lab=up}
C {opin.sym} 360 -200 0 0 {name=p_upb lab=upb}
C {opin.sym} 480 -200 0 0 {name=p_dn lab=dn}
C {opin.sym} 600 -200 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} 720 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 840 -200 0 0 {name=p_vss lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=u_xs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: precharge of x} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=u_xs}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=u_x}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {2 fins: clock next to x, no charge sharing} 360 40 0 0 0.15 0.15 {}
C {nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=u_x}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {2 fins: reset beats the 1-fin keeper} 680 40 0 0 0.15 0.15 {}
C {pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=u_y}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=u_x}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {1 fin: holds x high while the clock is high} 1000 40 0 0 0.15 0.15 {}
C {nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=u_x}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=u_y}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=u_xk}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {1 fin: holds x low after a reset in the high phase} 1320 40 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=u_xk}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1 fin: keeper off while x precharges} 1640 40 0 0 0.15 0.15 {}
C {pfet.sym} 1920 0 0 0 {name=N7 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=u_y}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {1 fin rvt: precharge of y, which ends up when ref falls} 1960 40 0 0 0.15 0.15 {}
C {pfet.sym} 2240 0 0 0 {name=N8 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=u_x}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=u_y}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {2 fins: reset raises y} 2280 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=u_y}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=u_x}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=u_ys}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {3 fins: edge to output, sets the up and dn delay} 40 240 0 0 0.15 0.15 {}
C {nfet.sym} 320 200 0 0 {name=N10 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=u_ys}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vss}
T {3 fins: stacked with the evaluate device} 360 240 0 0 0.15 0.15 {}
C {pfet.sym} 640 200 0 0 {name=N11 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=d_rst}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=d_xs}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vdd}
T {2 fins: precharge of x, from the delayed reset} 680 240 0 0 0.15 0.15 {}
C {pfet.sym} 960 200 0 0 {name=N12 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=d_xs}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=d_x}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vdd}
T {2 fins: clock next to x, no charge sharing} 1000 240 0 0 0.15 0.15 {}
C {nfet.sym} 1280 200 0 0 {name=N13 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=d_x}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=d_rst}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {2 fins: reset beats the 1-fin keeper, from the delayed reset} 1320 240 0 0 0.15 0.15 {}
C {pfet.sym} 1600 200 0 0 {name=N14 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=d_y}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=d_x}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vdd}
T {1 fin: holds x high while the clock is high} 1640 240 0 0 0.15 0.15 {}
C {nfet.sym} 1920 200 0 0 {name=N15 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=d_x}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=d_y}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=d_xk}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vss}
T {1 fin: holds x low after a reset in the high phase} 1960 240 0 0 0.15 0.15 {}
C {nfet.sym} 2240 200 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=d_xk}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 200 0 0 {name=l64 lab=vss}
T {1 fin: keeper off while x precharges} 2280 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N17 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=d_y}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {1 fin rvt, off: loads y as the precharge does on the ref side} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 320 400 0 0 {name=N18 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=d_x}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=d_y}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=vdd}
T {2 fins: reset raises y} 360 440 0 0 0.15 0.15 {}
C {nfet.sym} 640 400 0 0 {name=N19 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=d_y}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=d_x}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=d_ys}
C {lab_pin.sym} 660 400 0 0 {name=l76 lab=vss}
T {3 fins: edge to output, sets the up and dn delay} 680 440 0 0 0.15 0.15 {}
C {nfet.sym} 960 400 0 0 {name=N20 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=d_ys}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=fb}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l80 lab=vss}
T {2 fins: matches fb to dn with ref to up, whose y fights its precharge at the edge} 1000 440 0 0 0.15 0.15 {}
C {nfet.sym} 1280 400 0 0 {name=N21 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l81 lab=u_i}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=u_y}
C {lab_pin.sym} 1300 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l84 lab=vss}
T {2 fins: drives the reset gate and the complement} 1320 440 0 0 0.15 0.15 {}
C {pfet.sym} 1600 400 0 0 {name=N22 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=u_y}
C {lab_pin.sym} 1620 430 0 0 {name=l87 lab=u_i}
C {lab_pin.sym} 1620 400 0 0 {name=l88 lab=vdd}
T {2 fins: drives the reset gate and the complement} 1640 440 0 0 0.15 0.15 {}
C {nfet.sym} 1920 400 0 0 {name=N23 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 370 0 0 {name=l89 lab=u_t}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1940 430 0 0 {name=l91 lab=u_y}
C {lab_pin.sym} 1940 400 0 0 {name=l92 lab=vss}
T {1 fin: delays up and dn onto upb and dnb; a leading true output widened the pump's up window and narrowed its dn window} 1960 440 0 0 0.15 0.15 {}
C {pfet.sym} 2240 400 0 0 {name=N24 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=u_t}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=u_y}
C {lab_pin.sym} 2260 400 0 0 {name=l96 lab=vdd}
T {1 fin: delays up and dn onto upb and dnb; a leading true output widened the pump's up window and narrowed its dn window} 2280 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=up}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=u_t}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {3 fins: pump switch gate, 2 fF, and the lock detector} 40 640 0 0 0.15 0.15 {}
C {pfet.sym} 320 600 0 0 {name=N26 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=u_t}
C {lab_pin.sym} 340 630 0 0 {name=l103 lab=up}
C {lab_pin.sym} 340 600 0 0 {name=l104 lab=vdd}
T {3 fins: pump switch gate, 2 fF, and the lock detector} 360 640 0 0 0.15 0.15 {}
C {nfet.sym} 640 600 0 0 {name=N27 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l105 lab=upb}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=u_i}
C {lab_pin.sym} 660 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l108 lab=vss}
T {3 fins: pump switch gate, 2 fF} 680 640 0 0 0.15 0.15 {}
C {pfet.sym} 960 600 0 0 {name=N28 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 980 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=u_i}
C {lab_pin.sym} 980 630 0 0 {name=l111 lab=upb}
C {lab_pin.sym} 980 600 0 0 {name=l112 lab=vdd}
T {3 fins: pump switch gate, 2 fF} 1000 640 0 0 0.15 0.15 {}
C {nfet.sym} 1280 600 0 0 {name=N29 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l113 lab=d_i}
C {lab_pin.sym} 1260 600 0 0 {name=l114 lab=d_y}
C {lab_pin.sym} 1300 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l116 lab=vss}
T {2 fins: drives the reset gate and the complement} 1320 640 0 0 0.15 0.15 {}
C {pfet.sym} 1600 600 0 0 {name=N30 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1620 570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=d_y}
C {lab_pin.sym} 1620 630 0 0 {name=l119 lab=d_i}
C {lab_pin.sym} 1620 600 0 0 {name=l120 lab=vdd}
T {2 fins: drives the reset gate and the complement} 1640 640 0 0 0.15 0.15 {}
C {nfet.sym} 1920 600 0 0 {name=N31 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 570 0 0 {name=l121 lab=d_t}
C {lab_pin.sym} 1900 600 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1940 630 0 0 {name=l123 lab=d_y}
C {lab_pin.sym} 1940 600 0 0 {name=l124 lab=vss}
T {1 fin: delays up and dn onto upb and dnb; a leading true output widened the pump's up window and narrowed its dn window} 1960 640 0 0 0.15 0.15 {}
C {pfet.sym} 2240 600 0 0 {name=N32 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 570 0 0 {name=l125 lab=d_t}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2260 630 0 0 {name=l127 lab=d_y}
C {lab_pin.sym} 2260 600 0 0 {name=l128 lab=vdd}
T {1 fin: delays up and dn onto upb and dnb; a leading true output widened the pump's up window and narrowed its dn window} 2280 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N33 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=dn}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=d_t}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {3 fins: pump switch gate, 2 fF, and the lock detector} 40 840 0 0 0.15 0.15 {}
C {pfet.sym} 320 800 0 0 {name=N34 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l134 lab=d_t}
C {lab_pin.sym} 340 830 0 0 {name=l135 lab=dn}
C {lab_pin.sym} 340 800 0 0 {name=l136 lab=vdd}
T {3 fins: pump switch gate, 2 fF, and the lock detector} 360 840 0 0 0.15 0.15 {}
C {nfet.sym} 640 800 0 0 {name=N35 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 660 770 0 0 {name=l137 lab=dnb}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=d_i}
C {lab_pin.sym} 660 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l140 lab=vss}
T {3 fins: pump switch gate, 2 fF} 680 840 0 0 0.15 0.15 {}
C {pfet.sym} 960 800 0 0 {name=N36 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 980 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l142 lab=d_i}
C {lab_pin.sym} 980 830 0 0 {name=l143 lab=dnb}
C {lab_pin.sym} 980 800 0 0 {name=l144 lab=vdd}
T {3 fins: pump switch gate, 2 fF} 1000 840 0 0 0.15 0.15 {}
C {nfet.sym} 1280 800 0 0 {name=N37 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l145 lab=rn_s0}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=d_i}
C {lab_pin.sym} 1300 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l148 lab=vss}
T {1 fin: part of the reset delay} 1320 840 0 0 0.15 0.15 {}
C {nfet.sym} 1600 800 0 0 {name=N38 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 770 0 0 {name=l149 lab=r0}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=u_i}
C {lab_pin.sym} 1620 830 0 0 {name=l151 lab=rn_s0}
C {lab_pin.sym} 1620 800 0 0 {name=l152 lab=vss}
T {1 fin: part of the reset delay} 1640 840 0 0 0.15 0.15 {}
C {pfet.sym} 1920 800 0 0 {name=N39 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1900 800 0 0 {name=l154 lab=u_i}
C {lab_pin.sym} 1940 830 0 0 {name=l155 lab=r0}
C {lab_pin.sym} 1940 800 0 0 {name=l156 lab=vdd}
T {1 fin: part of the reset delay} 1960 840 0 0 0.15 0.15 {}
C {pfet.sym} 2240 800 0 0 {name=N40 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 770 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2220 800 0 0 {name=l158 lab=d_i}
C {lab_pin.sym} 2260 830 0 0 {name=l159 lab=r0}
C {lab_pin.sym} 2260 800 0 0 {name=l160 lab=vdd}
T {1 fin: part of the reset delay} 2280 840 0 0 0.15 0.15 {}
C {res.sym} 0 1000 0 0 {name=R1 value=\{5k*rfac\}}
C {lab_pin.sym} 0 970 0 0 {name=l161 lab=r0}
C {lab_pin.sym} 0 1030 0 0 {name=l162 lab=r1}
T {5k and 1f: reset delay, longer than the pump turn-on} 40 1040 0 0 0.15 0.15 {}
C {cap.sym} 320 1000 0 0 {name=C1 value=\{1f*cfac\}}
C {lab_pin.sym} 320 970 0 0 {name=l163 lab=r1}
C {lab_pin.sym} 320 1030 0 0 {name=l164 lab=vss}
T {reset delay} 360 1040 0 0 0.15 0.15 {}
C {nfet.sym} 640 1000 0 0 {name=N41 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 660 970 0 0 {name=l165 lab=rst}
C {lab_pin.sym} 620 1000 0 0 {name=l166 lab=r1}
C {lab_pin.sym} 660 1030 0 0 {name=l167 lab=rst_s}
C {lab_pin.sym} 660 1000 0 0 {name=l168 lab=vss}
T {4 fins: drives both flops' reset and C2 through N44; at 2 fins that load lengthened the reset pulse by 10 ps at ss} 680 1040 0 0 0.15 0.15 {}
C {pfet.sym} 960 1000 0 0 {name=N42 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 980 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l170 lab=r1}
C {lab_pin.sym} 980 1030 0 0 {name=l171 lab=rst}
C {lab_pin.sym} 980 1000 0 0 {name=l172 lab=vdd}
T {4 fins: drives both flops' reset and C2 through N44; at 2 fins that load lengthened the reset pulse by 10 ps at ss} 1000 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1280 1000 0 0 {name=N43 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l173 lab=d_rst}
C {lab_pin.sym} 1260 1000 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1300 1030 0 0 {name=l175 lab=rst}
C {lab_pin.sym} 1300 1000 0 0 {name=l176 lab=vss}
T {1 fin rvt: with N44 and C2, delays the dn flop's reset so dn outlasts up by the pump's surplus of up charge; rvt so the delay grows at ss as the surplus does} 1320 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1000 0 0 {name=N44 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1620 970 0 0 {name=l177 lab=d_rst}
C {lab_pin.sym} 1580 1000 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1620 1030 0 0 {name=l179 lab=rst}
C {lab_pin.sym} 1620 1000 0 0 {name=l180 lab=vdd}
T {3 fins lvt: carries the rising reset that ends dn into C2. At 1 fin with no C2, doubling d_rst's wire moved the static phase error by 5 ps at ss. At rvt, fb lagged by 2.6 ps at ss} 1640 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1920 1000 0 0 {name=N45 model=nmos_lvt nfin=6 m=1}
C {lab_pin.sym} 1940 970 0 0 {name=l181 lab=rst_s}
C {lab_pin.sym} 1900 1000 0 0 {name=l182 lab=en}
C {lab_pin.sym} 1940 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1940 1000 0 0 {name=l184 lab=vss}
T {6 fins: under N41, in the ratio that kept the reset pulse within 0.3 ps of its timing without the hold at tt} 1960 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2240 1000 0 0 {name=N46 model=pmos_lvt nfin=1 m=1}
C {lab_pin.sym} 2260 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2220 1000 0 0 {name=l186 lab=en}
C {lab_pin.sym} 2260 1030 0 0 {name=l187 lab=rst}
C {lab_pin.sym} 2260 1000 0 0 {name=l188 lab=vdd}
T {1 fin: holds both flops in reset while en is low, so no pulse reaches the pump's switches while the loop is open; it only has to hold, so the least load on rst} 2280 1040 0 0 0.15 0.15 {}
C {cap.sym} 0 1200 0 0 {name=C2 value=\{0.4f*cfac\}}
C {lab_pin.sym} 0 1170 0 0 {name=l189 lab=d_rst}
C {lab_pin.sym} 0 1230 0 0 {name=l190 lab=vss}
T {0.4f: most of d_rst's load, so its wire moves the dn reset delay a third as much; follows cfac, so the delay grows at ss with the surplus} 40 1240 0 0 0.15 0.15 {}
T {The fb side has no precharge of y, so dn holds after the short fdiv pulse until the reset.} 0 -400 0 0 0.2 0.2 {}
T {en low (loop open): rst is held high, so up and dn stay low and both pump currents stay on the dummy node.} 0 -360 0 0 0.2 0.2 {}
