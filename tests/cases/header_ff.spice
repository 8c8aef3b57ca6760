* ff
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp -20
.param vdd=0.735
.param rfac=0.8
.param cfac=0.8
.include "../../spice/wires_single.spice"
