* Lane load as its capacitance: spine wire and the four lane inputs, 1.05 fF at tt (lanes bench)
* It stands in for spice/lanes.sp where the lanes carry nothing back into the circuit under test.

.subckt lane_load ph vdd vss
Cwspine ph vss {20f*wirefac}
Cinputs ph vss 1.05f
.ends lane_load
