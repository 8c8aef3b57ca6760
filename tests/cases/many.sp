* subcircuit called with too many nodes
.subckt pair a b c
r1 a b 1k
c1 b c 1p
.ends pair
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
x1 in out 0 extra pair
.control
tran 10p 20n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
.endc
.end
