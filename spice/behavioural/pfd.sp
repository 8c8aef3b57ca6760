* Behavioural tri-state PFD with a delayed reset, in XSPICE digital models.
.subckt pfd_behavioural ref fb up upb dn dnb vdd vss high=0.7 reset=80p
Asense [ref fb] [dref dfb] sense
Aone one logic_one
Azero zero logic_zero
Aup one dref zero reset_up dup dupb flop
Adn one dfb zero reset_dn ddn ddnb flop
Aboth [dup ddn] both_late delayed_and
Aspread both_late reset_up wire
Aspread2 both_late reset_dn wire
Adrive [dup dupb ddn ddnb] [up upb dn dnb] drive
.model sense adc_bridge(in_low={0.45*high} in_high={0.55*high})
.model logic_one d_pullup
.model logic_zero d_pulldown
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model delayed_and d_and(rise_delay={reset} fall_delay=10p)
.model wire d_buffer(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={high} t_rise=15p t_fall=15p)
.ends
