* rc step, waveforms and raw files
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
.control
tran 0.1n 20n 0 0.1n
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata rc.dat v(in) v(out)
write rc.raw
set filetype=ascii
write rc_ascii.raw
set filetype=binary
ac dec 10 1meg 10g
write ac.raw
.endc
.end
