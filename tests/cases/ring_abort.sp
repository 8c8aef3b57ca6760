* ring run, band 0
.include header_ff.spice
.include cells.spice
.include ../../build/netlist/levels/vco.sp
.include ../../build/netlist/levels/spine.sp
.include ../../build/netlist/levels/lane_caps.sp

.subckt driver a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
Np y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
.ends driver

* SUPPLIES
Vring_supply vdd_ring 0 0.735
Vdd vdd 0 0.735

* ENABLE AND BAND
Ven en_pulse 0 PULSE(0 0.735 2e-11 10p 10p 1 2)
Xen1 en_pulse en_bar vdd 0 driver
Xen2 en_bar en vdd 0 driver
Vb4 b4_in 0 0.735
Xb4 b4_in b4 vdd 0 driver
Vb3 b3_in 0 0.735
Xb3 b3_in b3 vdd 0 driver
Vb2 b2_in 0 0.735
Xb2 b2_in b2 vdd 0 driver
Vb1 b1_in 0 0.735
Xb1 b1_in b1 vdd 0 driver
Vb0 b0_in 0 0.735
Xb0 b0_in b0 vdd 0 driver

* CONTROL VOLTAGE
Vctrl vctrl_source 0 PWL(0 0.5 1.88e-09 0.5 1.9e-09 0.2)
Rctrl vctrl_source vctrl {1k*rfac}
Cctrl vctrl 0 {100f*cfac}

* RING, SPINE AND LANES
Xvco vctrl en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 vco
Xspine p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fclk vdd 0 spine
Xlane0 ph0 vdd 0 lane_load
Xlane1 ph1 vdd 0 lane_load
Xlane2 ph2 vdd 0 lane_load
Xlane3 ph3 vdd 0 lane_load
Xlane4 ph4 vdd 0 lane_load
Xlane5 ph5 vdd 0 lane_load
Xlane6 ph6 vdd 0 lane_load
Xlane7 ph7 vdd 0 lane_load
Cw_en_pulse en_pulse 0 {0.15f*wirefac}
Cw_en_bar en_bar 0 {0.15f*wirefac}
Cw_en en 0 {0.15f*wirefac}
Cw_b4_in b4_in 0 {0.15f*wirefac}
Cw_b3_in b3_in 0 {0.15f*wirefac}
Cw_b2_in b2_in 0 {0.15f*wirefac}
Cw_b1_in b1_in 0 {0.15f*wirefac}
Cw_b0_in b0_in 0 {0.15f*wirefac}
Cw_b4 b4 0 {0.15f*wirefac}
Cw_b3 b3 0 {0.15f*wirefac}
Cw_b2 b2 0 {0.15f*wirefac}
Cw_b1 b1 0 {0.15f*wirefac}
Cw_b0 b0 0 {0.15f*wirefac}
Cw_vctrl vctrl 0 {0.15f*wirefac}

.options method=trap reltol=3e-3
.tran 1p 2.8e-09 0 1.6e-11 uic
.control
run
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata ring.dat v(p0) v(p4) i(Vring_supply) v(vctrl)
.endc
.end
