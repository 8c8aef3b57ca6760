* rc step, measures that succeed and fail
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
meas tran settled find v(out) at=5n
meas tran late find v(out) at=30n
meas tran average avg v(out) from=1n to=10n
meas tran peak max v(out)
meas tran half when v(out)=0.5 rise=1
meas tran never when v(out)=2 rise=1
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
