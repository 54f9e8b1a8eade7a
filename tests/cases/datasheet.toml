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

[[spec]]
name = "offset_each"
figure = "model.ios_err_na"
max = 20
samples = 3
unit = "nA"
about = "offset of the model against the transistors in each sample (model)"
