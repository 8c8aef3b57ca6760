* Phase spine: one tap and buffer on every ring node

.subckt spine p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fclk vdd vss
Xb0 p0 ph0 fclk vdd vss spine_buf
Xb1 p1 ph1 div1 vdd vss spine_buf
Xb2 p2 ph2 div2 vdd vss spine_buf
Xb3 p3 ph3 div3 vdd vss spine_buf
Xb4 p4 ph4 div4 vdd vss spine_buf
Xb5 p5 ph5 div5 vdd vss spine_buf
Xb6 p6 ph6 div6 vdd vss spine_buf
Xb7 p7 ph7 div7 vdd vss spine_buf

* Unused divider taps keep their wire load, so every ring node sees the same tap.
Cwdiv1 div1 vss {0.15f*wirefac}
Cwdiv2 div2 vss {0.15f*wirefac}
Cwdiv3 div3 vss {0.15f*wirefac}
Cwdiv4 div4 vss {0.15f*wirefac}
Cwdiv5 div5 vss {0.15f*wirefac}
Cwdiv6 div6 vss {0.15f*wirefac}
Cwdiv7 div7 vss {0.15f*wirefac}
.ends spine
