[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 5.0

[[spec]]
name = "spur"
figure = "spur.ref_spur_dbc"
max = -35

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_rms_ps"
max = 3
stretch = true

[[spec]]
name = "lane_gates"
figure = "lanes.gates_ff"
stretch = true

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
