* area case: a top with two blocks, a nested cell, a multiplied instance and wire loads
.subckt leaf a b vdd vss
N1 a b vss vss nmos_rvt l=20n nfin=4 m=3
N2 a b vdd vdd pmos_rvt l=20n nfin=2 m=1
C1 a vss {20f*cfac}
Cw1 a vss {0.15f*wirefac}
.ends

.subckt block in out vdd vss
xa in mid vdd vss leaf
xb mid out vdd vss leaf m=2
Chold out vss 1p
.ends

.subckt filter v vss
C1 v vss {13p*cfac}
R1 v x {10k*rfac}
.ends

.subckt top in out vdd vss
xcore in out vdd vss block
xfilt out vss filter
xlanes out vdd vss lane_load
.ends
