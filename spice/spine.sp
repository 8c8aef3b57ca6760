* Phase spine: one tap and buffer on every ring node

* A copy of the divider's input gate (mmd_nand2 of spice/mmd.sp with en high), so that every tap carries the
* load that tap 0 drives in the top level.
.subckt divider_input_dummy a vdd vss
N1 y a mid vss nmos_slvt l=20n nfin=3
N2 mid vdd vss vss nmos_slvt l=20n nfin=3
N3 y a vdd vdd pmos_slvt l=20n nfin=2
N4 y vdd vdd vdd pmos_slvt l=20n nfin=2
Cwy y vss {0.15f*wirefac}
Cwmid mid vss {0.15f*wirefac}
.ends divider_input_dummy

.subckt spine p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fclk vdd vss
Xb0 p0 ph0 fclk vdd vss spine_buf
Xb1 p1 ph1 div1 vdd vss spine_buf
Xb2 p2 ph2 div2 vdd vss spine_buf
Xb3 p3 ph3 div3 vdd vss spine_buf
Xb4 p4 ph4 div4 vdd vss spine_buf
Xb5 p5 ph5 div5 vdd vss spine_buf
Xb6 p6 ph6 div6 vdd vss spine_buf
Xb7 p7 ph7 div7 vdd vss spine_buf

* DIVIDER INPUT DUMMIES
Xd1 div1 vdd vss divider_input_dummy
Xd2 div2 vdd vss divider_input_dummy
Xd3 div3 vdd vss divider_input_dummy
Xd4 div4 vdd vss divider_input_dummy
Xd5 div5 vdd vss divider_input_dummy
Xd6 div6 vdd vss divider_input_dummy
Xd7 div7 vdd vss divider_input_dummy

Cwdiv1 div1 vss {0.15f*wirefac}
Cwdiv2 div2 vss {0.15f*wirefac}
Cwdiv3 div3 vss {0.15f*wirefac}
Cwdiv4 div4 vss {0.15f*wirefac}
Cwdiv5 div5 vss {0.15f*wirefac}
Cwdiv6 div6 vss {0.15f*wirefac}
Cwdiv7 div7 vss {0.15f*wirefac}
.ends spine
