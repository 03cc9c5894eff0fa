note = "Metal2 0.235 um beside a 0.390 um line over a 1.005 um run"
check = "wide_metal"
passes = true
says = "no wide metal line"

[[box]]
layer = "Metal2"
at = [0, 0, 0.39, 1.005]

[[box]]
layer = "Metal2"
at = [0.625, 0, 0.825, 1.005]
