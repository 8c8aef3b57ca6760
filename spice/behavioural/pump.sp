* Behavioural charge pump: ideal steered currents.
.subckt charge_pump_behavioural up upb dn dnb vctrl vdd vss icp=15u
Bpump vss vctrl I={icp*(0.5+0.5*tanh(40*(v(up)-v(vdd)/2))) - icp*(0.5+0.5*tanh(40*(v(dn)-v(vdd)/2)))}
.ends
