* Multi-modulus divider: three div23 cells and a toggle for the range extension, N = ratio from 8 to 16

* GATES
.subckt mmd_inv a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=2
N2 y a vdd vdd pmos_slvt l=20n nfin=2
.ends mmd_inv

.subckt mmd_inv_strong a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=6
N2 y a vdd vdd pmos_slvt l=20n nfin=6
.ends mmd_inv_strong

* fin drives input a of one of these and nothing else, so every other ring tap needs a copy of it as its load.
.subckt mmd_nand2 a b y vdd vss
N1 y a mid vss nmos_slvt l=20n nfin=3
N2 mid b vss vss nmos_slvt l=20n nfin=3
N3 y a vdd vdd pmos_slvt l=20n nfin=2
N4 y b vdd vdd pmos_slvt l=20n nfin=2
Cwmid mid vss {0.15f*wirefac}
.ends mmd_nand2

* Positive-edge TSPC toggle, held high while en is low. Its clock runs at N = 8 to 15 too, where its output
* is ignored, so it needs no gate of its own. lvt, because its nodes float for up to 8 ns at 1 GHz and 105 C.
.subckt mmd_toggle ck q en vdd vss
N1 v q vdd vdd pmos_lvt l=20n nfin=1
N2 x ck v vdd pmos_lvt l=20n nfin=1
N3 x q vss vss nmos_lvt l=20n nfin=1
N4 y ck vdd vdd pmos_lvt l=20n nfin=1
N5 y x s vss nmos_lvt l=20n nfin=1
N6 s ck vss vss nmos_lvt l=20n nfin=1
N7 q y vdd vdd pmos_lvt l=20n nfin=2
N8 q ck t vss nmos_lvt l=20n nfin=2
N9 t y vss vss nmos_lvt l=20n nfin=2
N10 q en vdd vdd pmos_rvt l=20n nfin=1
Cwv v vss {0.15f*wirefac}
Cwx x vss {0.15f*wirefac}
Cwy y vss {0.15f*wirefac}
Cws s vss {0.15f*wirefac}
Cwt t vss {0.15f*wirefac}
Cwq q vss {0.15f*wirefac}
.ends mmd_toggle

.subckt mmd fin r4 r3 r2 r1 r0 en fdiv vdd vss

* CLOCK GATE AND RESET
* en low holds ck0 low and every cell's fo low, so each later clock stops too, and resets both flops of every
* cell. r3 is not needed: N = 8 to 15 has r3 = 1 and r4 = 0, and N = 16 has r3 = 0 and r4 = 1.
Xg0 fin en ck0b vdd vss mmd_nand2
Xb0 ck0b ck0 vdd vss mmd_inv_strong
Xen en enb vdd vss mmd_inv

* CELLS
* Each cell clocks the next from its own fo, so mod of the next cell settles a whole input period before it
* is sampled.
Xd0 ck0 mod1 r0 en enb fo0 mod0 mod0b vdd vss div23
Xd1 fo0 mod2 r1 en enb fo1 mod1 mod1b vdd vss div23
Xd2 fo1 mod2in r2 en enb fo2 mod2 mod2b vdd vss div23

* RANGE EXTENSION
* With r4 low the chain ends at cell 2; with r4 high the toggle halves it once more.
Xt3 fo2 q3 en vdd vss mmd_toggle
Xe r4 q3 mod2in vdd vss mmd_nand2

* OUTPUT
* fdiv is the first cell's modout, made by ck0 itself, so no retiming flop is needed.
Xo mod0b fdiv vdd vss mmd_inv

Cwck0b ck0b vss {0.15f*wirefac}
Cwck0 ck0 vss {0.15f*wirefac}
Cwenb enb vss {0.15f*wirefac}
Cwq3 q3 vss {0.15f*wirefac}
Cwmod2in mod2in vss {0.15f*wirefac}
.ends mmd
