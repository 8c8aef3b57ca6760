* BSIM3 device with a zero oxide thickness, transient
.model bad nmos level=8 version=3.3 tox=0
m1 d g 0 0 bad w=1u l=0.1u
vd d 0 1
vg g 0 1
.control
tran 10p 1n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
.endc
.end
