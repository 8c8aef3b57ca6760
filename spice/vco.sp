* Ring oscillator: vctrl to ring supply, four pseudo-differential stages, a band bank on each node

.subckt vco vctrl en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Xvi vctrl en vring enb vdd vss vco_vi

* RING
* Stage 4 closes the loop without a twist: its on output is p0 and its op output is p4.
* While en is low every node is cleared but stage 1's on output (p5), which is pulled up, so the ring starts
* differential and no node floats in an operating point.
Xs1 p0 p4 p1 p5 vring en enb vss vdd vss ring_stage
Xs2 p1 p5 p2 p6 vring vdd enb enb vdd vss ring_stage
Xs3 p2 p6 p3 p7 vring vdd enb enb vdd vss ring_stage
Xs4 p3 p7 p4 p0 vring vdd enb enb vdd vss ring_stage

* BANDS
Xc0 p0 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc1 p1 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc2 p2 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc3 p3 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc4 p4 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc5 p5 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc6 p6 b4 b3 b2 b1 b0 vdd vss cap_bank
Xc7 p7 b4 b3 b2 b1 b0 vdd vss cap_bank

Cwvring vring vss {0.15f*wirefac}
Cwenb enb vss {0.15f*wirefac}
.ends vco
