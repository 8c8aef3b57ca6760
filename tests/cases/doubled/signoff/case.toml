include = "signoff/case.limits.toml"

[[spec]]
name = "settle_time"
figure = "startup.settle_ns"
max = 800
unit = "ns"
