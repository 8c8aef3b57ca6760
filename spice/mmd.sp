* Multi-modulus divider: four div23 cells with range extension, N = ratio from 8 to 16, retimed by the ring clock

* GATES
.subckt mmd_inv a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=3
N2 y a vdd vdd pmos_slvt l=20n nfin=3
.ends mmd_inv

.subckt mmd_inv_strong a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=6
N2 y a vdd vdd pmos_slvt l=20n nfin=6
.ends mmd_inv_strong

.subckt mmd_nand2 a b y vdd vss
N1 y a mid vss nmos_slvt l=20n nfin=3
N2 mid b vss vss nmos_slvt l=20n nfin=3
N3 y a vdd vdd pmos_slvt l=20n nfin=2
N4 y b vdd vdd pmos_slvt l=20n nfin=2
Cwmid mid vss {0.15f*wirefac}
.ends mmd_nand2

.subckt mmd_nand3 a b c y vdd vss
N1 y a mid1 vss nmos_slvt l=20n nfin=3
N2 mid1 b mid2 vss nmos_slvt l=20n nfin=3
N3 mid2 c vss vss nmos_slvt l=20n nfin=3
N4 y a vdd vdd pmos_slvt l=20n nfin=2
N5 y b vdd vdd pmos_slvt l=20n nfin=2
N6 y c vdd vdd pmos_slvt l=20n nfin=2
Cwmid1 mid1 vss {0.15f*wirefac}
Cwmid2 mid2 vss {0.15f*wirefac}
.ends mmd_nand3

* Positive-edge TSPC flop, q = d after the edge. The keeper holds qb while the clock is stopped low.
.subckt mmd_retime d ck q vdd vss
N1 x ck n1 vdd pmos_slvt l=20n nfin=2
N2 n1 d vdd vdd pmos_slvt l=20n nfin=2
N3 x d vss vss nmos_slvt l=20n nfin=2
N4 y ck vdd vdd pmos_slvt l=20n nfin=2
N5 y x n2 vss nmos_slvt l=20n nfin=2
N6 n2 ck vss vss nmos_slvt l=20n nfin=2
N7 qb y vdd vdd pmos_slvt l=20n nfin=2
N8 qb y n3 vss nmos_slvt l=20n nfin=3
N9 n3 ck vss vss nmos_slvt l=20n nfin=3
N10 q qb vss vss nmos_slvt l=20n nfin=4
N11 q qb vdd vdd pmos_slvt l=20n nfin=4
N12 k1 q vdd vdd pmos_slvt l=20n nfin=1
N13 qb q k1 vdd pmos_slvt l=20n nfin=1
N14 k2 q vss vss nmos_slvt l=20n nfin=1
N15 qb q k2 vss nmos_slvt l=20n nfin=1
Cwn1 n1 vss {0.15f*wirefac}
Cwx x vss {0.15f*wirefac}
Cwy y vss {0.15f*wirefac}
Cwn2 n2 vss {0.15f*wirefac}
Cwqb qb vss {0.15f*wirefac}
Cwn3 n3 vss {0.15f*wirefac}
Cwk1 k1 vss {0.15f*wirefac}
Cwk2 k2 vss {0.15f*wirefac}
.ends mmd_retime

.subckt mmd fin r4 r3 r2 r1 r0 en fdiv vdd vss

* CLOCK GATES
* en low holds every cell's clock low, where each TSPC node is driven or kept.
Xg0 fin en ck0b vdd vss mmd_nand2
Xb0 ck0b ck0 vdd vss mmd_inv_strong
Xg1 fo0 en ck1b vdd vss mmd_nand2
Xb1 ck1b ck1 vdd vss mmd_inv
Xg2 fo1 en ck2b vdd vss mmd_nand2
Xb2 ck2b ck2 vdd vss mmd_inv
* The fourth cell runs only for N = 16.
Xg3 fo2 en r4 ck3b vdd vss mmd_nand3
Xb3 ck3b ck3 vdd vss mmd_inv

* CELLS
Xd0 ck0 fo0 mod1 mod0 r0 vdd vss div23
Xd1 ck1 fo1 mod2 mod1 r1 vdd vss div23
Xd2 ck2 fo2 mod2in mod2 r2 vdd vss div23
Xd3 ck3 fo3 vdd mod3 r3 vdd vss div23

* RANGE EXTENSION
Xe0 mod3 mod3b vdd vss mmd_inv
Xe1 mod3b r4 mod2in vdd vss mmd_nand2

* RETIMING
Xr mod0 ck0 fdiv vdd vss mmd_retime

Cwck0b ck0b vss {0.15f*wirefac}
Cwck0 ck0 vss {0.15f*wirefac}
Cwck1b ck1b vss {0.15f*wirefac}
Cwck1 ck1 vss {0.15f*wirefac}
Cwck2b ck2b vss {0.15f*wirefac}
Cwck2 ck2 vss {0.15f*wirefac}
Cwck3b ck3b vss {0.15f*wirefac}
Cwck3 ck3 vss {0.15f*wirefac}
Cwfo0 fo0 vss {0.15f*wirefac}
Cwfo1 fo1 vss {0.15f*wirefac}
Cwfo2 fo2 vss {0.15f*wirefac}
Cwfo3 fo3 vss {0.15f*wirefac}
Cwmod0 mod0 vss {0.15f*wirefac}
Cwmod1 mod1 vss {0.15f*wirefac}
Cwmod2 mod2 vss {0.15f*wirefac}
Cwmod3 mod3 vss {0.15f*wirefac}
Cwmod3b mod3b vss {0.15f*wirefac}
Cwmod2in mod2in vss {0.15f*wirefac}
.ends mmd
