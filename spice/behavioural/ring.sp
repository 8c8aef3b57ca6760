* Behavioural ring: a phase integrator with eight outputs 45 degrees apart.
* The phase beyond fcenter*time is kept on node phase, in cycles, so the integrator
* holds small numbers and its truncation error stays far below a picosecond.
.subckt ring_behavioural vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
+ fcenter=5e9 vcenter=0.35 kvco=3.25e9 kvco2=0 phase0=0
Bintegrate vss phase I={1e-12*(kvco*(v(vctrl)-vcenter) + kvco2*(v(vctrl)-vcenter)**2)}
Cintegrate phase vss 1e-12
.ic v(phase)=phase0
xout phase p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring_outputs fcenter=fcenter
.ends

* Behavioural ring on a measured tuning table: the frequency at vctrl is linear between the seven points
* (v1, f1) to (v7, f7), which are the 50 mV levels of the ring runs. Beyond the table pwl goes on along
* the end slopes, so a bench must keep vctrl within v1 to v7.
.subckt ring_table vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
+ fcenter=5e9 phase0=0
+ v1=0.20 v2=0.25 v3=0.30 v4=0.35 v5=0.40 v6=0.45 v7=0.50
+ f1=4.4e9 f2=4.6e9 f3=4.8e9 f4=5.0e9 f5=5.2e9 f6=5.4e9 f7=5.6e9
xphase vctrl phase vdd vss ring_table_phase fcenter=fcenter phase0=phase0
+ v1=v1 v2=v2 v3=v3 v4=v4 v5=v5 v6=v6 v7=v7 f1=f1 f2=f2 f3=f3 f4=f4 f5=f5 f6=f6 f7=f7
xout phase p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring_outputs fcenter=fcenter
.ends

* The same ring with its phase alone, for a deck in which only the divider reads the ring.
.subckt ring_table_phase vctrl phase vdd vss
+ fcenter=5e9 phase0=0
+ v1=0.20 v2=0.25 v3=0.30 v4=0.35 v5=0.40 v6=0.45 v7=0.50
+ f1=4.4e9 f2=4.6e9 f3=4.8e9 f4=5.0e9 f5=5.2e9 f6=5.4e9 f7=5.6e9
Bintegrate vss phase I={1e-12*(pwl(v(vctrl), v1, f1, v2, f2, v3, f3, v4, f4, v5, f5, v6, f6, v7, f7) - fcenter)}
Cintegrate phase vss 1e-12
.ic v(phase)=phase0
.ends

* OUTPUTS
.subckt ring_outputs phase p0 p1 p2 p3 p4 p5 p6 p7 vdd vss fcenter=5e9
Bp0 q0 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)))))}
Bp1 q1 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 1*pi/4)))}
Bp2 q2 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 2*pi/4)))}
Bp3 q3 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 3*pi/4)))}
Bp4 q4 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 4*pi/4)))}
Bp5 q5 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 5*pi/4)))}
Bp6 q6 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 6*pi/4)))}
Bp7 q7 vss V={v(vdd)/2*(1+tanh(4*sin(2*pi*(fcenter*time + v(phase)) - 7*pi/4)))}
Rp0 q0 p0 200
Rp1 q1 p1 200
Rp2 q2 p2 200
Rp3 q3 p3 200
Rp4 q4 p4 200
Rp5 q5 p5 200
Rp6 q6 p6 200
Rp7 q7 p7 200
.ends
