* charge_pump: steered sources, dummy node and balancing amplifier
.subckt charge_pump_trim up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss
Xcore up upb dn dnb vctrl vdum vgp vga icp4 icp3 icp2 icp1 icp0 en trim ibias vdd vss cp_core
Xamp vdum vctrl vga ibias en vdd vss cp_amp
* wire load
Cw0 vdum vss {0.15f*wirefac}
Cw1 vgp vss {0.15f*wirefac}
Cw2 vga vss {0.15f*wirefac}
.ends charge_pump_trim

* The same pump with trim held low, for benches that never trim
.subckt charge_pump up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd vss
Xpump up upb dn dnb vctrl en vss ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump_trim
.ends charge_pump
