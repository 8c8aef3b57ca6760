* Diglane top level: loop, spine and the lane load on each phase.
.subckt diglane vdd vss ref en band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ ratio4 ratio3 ratio2 ratio1 ratio0 cp_en force fsel1 fsel0 trim
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fdiv phase_ok vctrl

* DETECTOR AND PUMP
xpfd ref fdiv cp_en up upb dn dnb vdd vss pfd
xlock up dn ref phase_ok vdd vss lock_det
xbias en ibias vdd vss bias_cgm
xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump_trim
xfilter vctrl force fsel1 fsel0 vdd vss lpf

* OSCILLATOR AND DIVIDER
xvco vctrl en band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss vco
xspine p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fclk vdd vss spine
xdivider fclk ratio4 ratio3 ratio2 ratio1 ratio0 en fdiv vdd vss mmd

* LANES
xlane0 ph0 vdd vss lane_load
xlane1 ph1 vdd vss lane_load
xlane2 ph2 vdd vss lane_load
xlane3 ph3 vdd vss lane_load
xlane4 ph4 vdd vss lane_load
xlane5 ph5 vdd vss lane_load
xlane6 ph6 vdd vss lane_load
xlane7 ph7 vdd vss lane_load
.ends
