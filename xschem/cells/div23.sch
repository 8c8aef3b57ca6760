v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p_fi lab=fi}
C {ipin.sym} 120 -200 0 0 {name=p_modin lab=modin}
C {ipin.sym} 240 -200 0 0 {name=p_p lab=p}
C {ipin.sym} 360 -200 0 0 {name=p_en lab=en}
C {ipin.sym} 480 -200 0 0 {name=p_enb lab=enb}
C {opin.sym} 600 -200 0 0 {name=p_fo lab=fo}
C {opin.sym} 720 -200 0 0 {name=p_modout lab=modout}
C {opin.sym} 840 -200 0 0 {name=p_modoutb lab=modoutb}
C {iopin.sym} 960 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1080 -200 0 0 {name=p_vss lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a_u}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: swallow term of the stage-1 pull-up} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 320 0 0 0 {name=N2 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=modout}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=a_u}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {3 fins: swallow term of the stage-1 pull-up} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 640 0 0 0 {name=N3 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=a_u}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=fo}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=a_v}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {4 fins: three in series must charge x in half a period} 680 40 0 0 0.15 0.15 {}
C {pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=a_v}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=fi}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=a_x}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {4 fins: clock next to x, no charge sharing} 1000 40 0 0 0.15 0.15 {}
C {nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=a_x}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=fo}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {2 fins: toggle pull-down} 1320 40 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=a_x}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=p}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=a_d}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1 fin: swallow, a whole period to act; p, which never changes while counting, next to x, so with p low the node below never shares its charge with x} 1640 40 0 0 0.15 0.15 {}
C {nfet.sym} 1920 0 0 0 {name=N7 model=nmos_lvt nfin=1 m=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=a_d}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=modout}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {1 fin: swallow, a whole period to act; modout at the bottom of the stack} 1960 40 0 0 0.15 0.15 {}
C {pfet.sym} 2240 0 0 0 {name=N8 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=fi}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=a_y}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {2 fins: precharge in half a period} 2280 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=a_y}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=a_x}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=a_s}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {2 fins: evaluate within the high phase} 40 240 0 0 0.15 0.15 {}
C {nfet.sym} 320 200 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=a_s}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=fi}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l40 lab=vss}
T {2 fins: stacked with the evaluate device} 360 240 0 0 0.15 0.15 {}
C {pfet.sym} 640 200 0 0 {name=N11 model=pmos_lvt nfin=4 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=a_y}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=fo}
C {lab_pin.sym} 660 200 0 0 {name=l44 lab=vdd}
T {4 fins: fo clocks the next cell} 680 240 0 0 0.15 0.15 {}
C {nfet.sym} 960 200 0 0 {name=N12 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=fo}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=fi}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=a_t}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vss}
T {4 fins: clock next to fo, no charge sharing in the low phase} 1000 240 0 0 0.15 0.15 {}
C {nfet.sym} 1280 200 0 0 {name=N13 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=a_t}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=a_y}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l52 lab=vss}
T {4 fins: fo clocks the next cell} 1320 240 0 0 0.15 0.15 {}
C {nfet.sym} 1600 200 0 0 {name=N14 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=fo}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=vss}
T {1 fin rvt: holds fo low while en is low, leaks little} 1640 240 0 0 0.15 0.15 {}
C {pfet.sym} 1920 200 0 0 {name=N15 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1940 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=modin}
C {lab_pin.sym} 1940 230 0 0 {name=l59 lab=m_u}
C {lab_pin.sym} 1940 200 0 0 {name=l60 lab=vdd}
T {2 fins: stage 1} 1960 240 0 0 0.15 0.15 {}
C {pfet.sym} 2240 200 0 0 {name=N16 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=fo}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=m_u}
C {lab_pin.sym} 2260 200 0 0 {name=l64 lab=vdd}
T {2 fins: stage 1} 2280 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N17 model=pmos_lvt nfin=3 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=m_u}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=fi}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=m_x}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {3 fins: clock next to x, no charge sharing} 40 440 0 0 0.15 0.15 {}
C {nfet.sym} 320 400 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=m_x}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=m_d}
C {lab_pin.sym} 340 400 0 0 {name=l72 lab=vss}
T {2 fins: modin arrives late, within one period} 360 440 0 0 0.15 0.15 {}
C {nfet.sym} 640 400 0 0 {name=N19 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=m_d}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=fo}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l76 lab=vss}
T {2 fins: fo at the bottom, so a late rising fo pulls x down slowly} 680 440 0 0 0.15 0.15 {}
C {pfet.sym} 960 400 0 0 {name=N20 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=fi}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=m_y}
C {lab_pin.sym} 980 400 0 0 {name=l80 lab=vdd}
T {2 fins: precharge in half a period} 1000 440 0 0 0.15 0.15 {}
C {nfet.sym} 1280 400 0 0 {name=N21 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l81 lab=m_y}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=m_x}
C {lab_pin.sym} 1300 430 0 0 {name=l83 lab=m_s}
C {lab_pin.sym} 1300 400 0 0 {name=l84 lab=vss}
T {3 fins: evaluates before a rising fo can pull x down} 1320 440 0 0 0.15 0.15 {}
C {nfet.sym} 1600 400 0 0 {name=N22 model=nmos_lvt nfin=3 m=1}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=m_s}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=fi}
C {lab_pin.sym} 1620 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l88 lab=vss}
T {3 fins: stacked with the evaluate device} 1640 440 0 0 0.15 0.15 {}
C {pfet.sym} 1920 400 0 0 {name=N23 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1940 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=m_y}
C {lab_pin.sym} 1940 430 0 0 {name=l91 lab=modoutb}
C {lab_pin.sym} 1940 400 0 0 {name=l92 lab=vdd}
T {2 fins: stage 3} 1960 440 0 0 0.15 0.15 {}
C {nfet.sym} 2240 400 0 0 {name=N24 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=modoutb}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=fi}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=m_t}
C {lab_pin.sym} 2260 400 0 0 {name=l96 lab=vss}
T {2 fins: clock next to modoutb, no charge sharing in the low phase} 2280 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=m_t}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=m_y}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {2 fins: stage 3} 40 640 0 0 0.15 0.15 {}
C {pfet.sym} 320 600 0 0 {name=N26 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=en}
C {lab_pin.sym} 340 630 0 0 {name=l103 lab=modoutb}
C {lab_pin.sym} 340 600 0 0 {name=l104 lab=vdd}
T {1 fin rvt: holds modoutb high while en is low} 360 640 0 0 0.15 0.15 {}
C {pfet.sym} 640 600 0 0 {name=N27 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=modoutb}
C {lab_pin.sym} 660 630 0 0 {name=l107 lab=modout}
C {lab_pin.sym} 660 600 0 0 {name=l108 lab=vdd}
T {2 fins: drives the swallow term and the cell before} 680 640 0 0 0.15 0.15 {}
C {nfet.sym} 960 600 0 0 {name=N28 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 980 570 0 0 {name=l109 lab=modout}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=modoutb}
C {lab_pin.sym} 980 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l112 lab=vss}
T {2 fins: drives the swallow term and the cell before} 1000 640 0 0 0.15 0.15 {}
T {lvt throughout: at a 1 GHz input and 105 C the later cells float nodes for several ns.} 0 -400 0 0 0.2 0.2 {}
