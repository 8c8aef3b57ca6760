* Lane load on one phase: spine wire and four lane inputs

.subckt lane_load ph vdd vss
Cwspine ph vss {20f*wirefac}
Nn1 o1 ph vss vss nmos_rvt l=20n nfin=4
Np1 o1 ph vdd vdd pmos_rvt l=20n nfin=4
Nn2 o2 ph vss vss nmos_rvt l=20n nfin=4
Np2 o2 ph vdd vdd pmos_rvt l=20n nfin=4
Nn3 o3 ph vss vss nmos_rvt l=20n nfin=4
Np3 o3 ph vdd vdd pmos_rvt l=20n nfin=4
Nn4 o4 ph vss vss nmos_rvt l=20n nfin=4
Np4 o4 ph vdd vdd pmos_rvt l=20n nfin=4
Cwo1 o1 vss {0.15f*wirefac}
Cwo2 o2 vss {0.15f*wirefac}
Cwo3 o3 vss {0.15f*wirefac}
Cwo4 o4 vss {0.15f*wirefac}
.ends lane_load
