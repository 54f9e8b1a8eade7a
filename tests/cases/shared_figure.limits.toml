# Two rows on one figure, one of them in an included file
[[spec]]
name = "tuning_vc"
figure = "tune.vc_v"
min = 0.5
max = 1.4
unit = "V"
