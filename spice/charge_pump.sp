* charge_pump: steered sources, dummy node and balancing amplifier
.subckt charge_pump up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd vss
Xcore up upb dn dnb vctrl vdum vgp icp4 icp3 icp2 icp1 icp0 en ibias vdd vss cp_core
Xamp vdum vctrl vgp ibias en vdd vss cp_amp
* wire load
Cw0 vdum vss {0.15f*wirefac}
Cw1 vgp vss {0.15f*wirefac}
.ends charge_pump
