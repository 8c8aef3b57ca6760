* pump mismatch, pulsed, nominal
.include header_tt.spice
.include cells.spice
.include ../../build/netlist/levels/charge_pump.sp
Vdd vdd 0 0.7
Vss vss 0 0
Ven en 0 0.7
Vpu pu 0 pwl(0 0.7 1e-09 0.7 1.02e-09 0 1.1e-09 0 1.12e-09 0.7 4.2e-09 0.7 4.22e-09 0 4.3e-09 0 4.32e-09 0.7 7.4e-09 0.7 7.42e-09 0 7.5e-09 0 7.52e-09 0.7 1.06e-08 0.7 1.062e-08 0 1.07e-08 0 1.072e-08 0.7 1.38e-08 0.7 1.382e-08 0 1.42e-08 0 1.422e-08 0.7 1.7e-08 0.7 1.702e-08 0 1.74e-08 0 1.742e-08 0.7 2.02e-08 0.7 2.022e-08 0 2.06e-08 0 2.062e-08 0.7 2.34e-08 0.7 2.342e-08 0 2.38e-08 0 2.382e-08 0.7)
Vpub pub 0 pwl(0 0 1e-09 0 1.02e-09 0.7 1.1e-09 0.7 1.12e-09 0 4.2e-09 0 4.22e-09 0.7 4.3e-09 0.7 4.32e-09 0 7.4e-09 0 7.42e-09 0.7 7.5e-09 0.7 7.52e-09 0 1.06e-08 0 1.062e-08 0.7 1.07e-08 0.7 1.072e-08 0 1.38e-08 0 1.382e-08 0.7 1.42e-08 0.7 1.422e-08 0 1.7e-08 0 1.702e-08 0.7 1.74e-08 0.7 1.742e-08 0 2.02e-08 0 2.022e-08 0.7 2.06e-08 0.7 2.062e-08 0 2.34e-08 0 2.342e-08 0.7 2.38e-08 0.7 2.382e-08 0)
Vpd pd 0 pwl(0 0.7 1e-09 0.7 1.02e-09 0 1.1e-09 0 1.12e-09 0.7 4.2e-09 0.7 4.22e-09 0 4.3e-09 0 4.32e-09 0.7 7.4e-09 0.7 7.42e-09 0 7.5e-09 0 7.52e-09 0.7 1.06e-08 0.7 1.062e-08 0 1.07e-08 0 1.072e-08 0.7 1.38e-08 0.7 1.382e-08 0 1.42e-08 0 1.422e-08 0.7 1.7e-08 0.7 1.702e-08 0 1.74e-08 0 1.742e-08 0.7 2.02e-08 0.7 2.022e-08 0 2.06e-08 0 2.062e-08 0.7 2.34e-08 0.7 2.342e-08 0 2.38e-08 0 2.382e-08 0.7)
Vpdb pdb 0 pwl(0 0 1e-09 0 1.02e-09 0.7 1.1e-09 0.7 1.12e-09 0 4.2e-09 0 4.22e-09 0.7 4.3e-09 0.7 4.32e-09 0 7.4e-09 0 7.42e-09 0.7 7.5e-09 0.7 7.52e-09 0 1.06e-08 0 1.062e-08 0.7 1.07e-08 0.7 1.072e-08 0 1.38e-08 0 1.382e-08 0.7 1.42e-08 0.7 1.422e-08 0 1.7e-08 0 1.702e-08 0.7 1.74e-08 0.7 1.742e-08 0 2.02e-08 0 2.022e-08 0.7 2.06e-08 0.7 2.062e-08 0 2.34e-08 0 2.342e-08 0.7 2.38e-08 0.7 2.382e-08 0)
N1n up pu vss vss nmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N1p up pu vdd vdd pmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N2n upb pub vss vss nmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N2p upb pub vdd vdd pmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N3n dn pd vss vss nmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N3p dn pd vdd vdd pmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N4n dnb pdb vss vss nmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
N4p dnb pdb vdd vdd pmos_rvt l=20n nfin=2 asej=1.62e-15 adej=1.62e-15 psej=5.4e-08 pdej=5.4e-08
Cw1 up vss {0.15f*wirefac}
Cw2 upb vss {0.15f*wirefac}
Cw3 dn vss {0.15f*wirefac}
Cw4 dnb vss {0.15f*wirefac}
Cw5 pu vss {0.15f*wirefac}
Cw6 pub vss {0.15f*wirefac}
Cw7 pd vss {0.15f*wirefac}
Cw8 pdb vss {0.15f*wirefac}
Vc vctrl 0 0.35
Vb4 icp4 0 0
Vb3 icp3 0 0.7
Vb2 icp2 0 0.7
Vb1 icp1 0 0.7
Vb0 icp0 0 0.7
Xb en ibias vdd vss bias_cgm
Xp up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump
* A 1 TOhm shunt on every node, under a pA each, as in the held-current run.
.options method=trap rshunt=1e12
.control
set filetype=ascii
optran 1 1 1 1n 2u 0
alter vc dc=0.2
tran 1p 2.66e-08 0 10p
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata ./pulsed_nominal_0.txt i(vc)
alter vc dc=0.35
tran 1p 2.66e-08 0 10p
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata ./pulsed_nominal_1.txt i(vc)
alter vc dc=0.5
tran 1p 2.66e-08 0 10p
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata ./pulsed_nominal_2.txt i(vc)
.endc
.end
