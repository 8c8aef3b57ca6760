* rc step, two transients
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
tran 10p 10n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
.endc
.end
