# Datasheet test configuration
include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "thd"
figure = "tone.thd_db"
max = -40
stretch = true
corners = ["tt"]
reason = "the distortion is given at the typical corner"
unit = "dB"
about = "distortion (transistors)"

[[spec]]
name = "settle"
figure = "tran.settle_us"
max = 5
unit = "us"
about = "settling (transistors)"
