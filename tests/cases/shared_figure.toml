include = "tests/cases/shared_figure.limits.toml"

[[spec]]
name = "tuned_vc_window"
figure = "tune.vc_v"
min = 0.675
max = 1.3
unit = "V"

[[spec]]
name = "ripple"
figure = "tune.ripple_db"
max = 1.5
unit = "dB"
