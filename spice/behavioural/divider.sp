* Behavioural divider: reads the behavioural ring's phase, so its count is exact.
* offset is its delay from the ring's edge, in output cycles.
.subckt mmd_behavioural phase fdiv vdd vss fcenter=5e9 ratio=16 offset=0
Bdiv q vss V={v(vdd)/2*(1+tanh(20*sin(2*pi*((fcenter*time + v(phase))/ratio - offset))))}
Rdiv q fdiv 200
.ends
