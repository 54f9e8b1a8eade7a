# Datasheet test limits

kind = "models"
kit = "sky130"

[models]
no_liberty = "a test case of the datasheet table"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
max = 12
unit = "dB"
about = "gain at DC (transistors)"

[[spec]]
name = "noise"
figure = "noise.in_rms_na"
max = 20
corners = ["tt"]
reason = "the noise is given at the typical corner"
unit = "nA rms"
about = "input noise (transistors)"

[[spec]]
name = "model_error"
figure = "model.err_pct"
max = 5
unit = "%"
about = "model against the transistors (model)"

[[spec]]
name = "offset"
figure = "offset.ios_na"
max = 400
samples = 30
statistic = "sigma"
unit = "nA"
about = "offset, mismatch sigma (transistors)"
