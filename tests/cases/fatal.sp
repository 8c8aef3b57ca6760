* BSIM3 device with a zero oxide thickness, operating point
.model bad nmos level=8 version=3.3 tox=0
m1 d g 0 0 bad w=1u l=0.1u
vd d 0 1
vg g 0 1
.control
op
.endc
.end
