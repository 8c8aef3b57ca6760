# ASAP7 units: ps and fF.
current_design diglane_ctrl
source /opt/signoff/sdc.tcl

# CLOCKS
set ref_period  3200
set fdiv_period 770   ;# 1.3 GHz, the band search's fastest count at ff

create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name fdiv    -period $fdiv_period [get_ports fdiv]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# PORT DELAYS
set bus_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set outside [at_mean_arrival ref_clk]

set_input_delay  {*}$outside -max [expr {0.30 * $ref_period}] $bus_inputs
set_input_delay  {*}$outside -min [expr {0.05 * $ref_period}] $bus_inputs

# lock_det's flag flop is clocked by the inverted reference, so phase_ok changes just after the falling edge.
# The lockdet bench on the schematic (signoff sim at tt, ss and ff) reads it 13.5 ps (ff) to 45.8 ps (ss) after
# that edge, including a short dip at each edge while the flag stays high. The window is widened to 0 and 100 ps
# for the route to the logic, which also covers the doubled-wire run's 18.5 to 65.0 ps.
set_input_delay  {*}$outside -clock_fall -max 100 [get_ports phase_ok]
set_input_delay  {*}$outside -clock_fall -min 0   [get_ports phase_ok]

set_output_delay {*}$outside -max [expr {0.30 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n only clears the two reset synchronisers, which release it on their own clocks. Its arrival is bounded to one
# reference period rather than cut, so that its wire stays timed.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLOCK CROSSING
# The two clocks are asynchronous, but a clock group or a full false path would override this bound, so the
# crossing gets a max-delay and a hold exception instead. The only fdiv-to-ref paths are the Gray count into the
# synchroniser's first stage: each is held under one fdiv period, datapath only, so that no two bits change
# inside one sample. No register path runs the other way; rst_n's is bounded above.
set_max_delay $fdiv_period -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]
