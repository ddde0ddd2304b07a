# the configuration around the locked rows, with one row of its own
include = "tests/cases/results/demo.limits.toml"

[[spec]]
name = "decide"
figure = "trimstep.t_decide_us"
max = 1.5
unit = "us"
