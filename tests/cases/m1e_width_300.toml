note = "Metal1 0.215 um beside a 0.300 um line over a 1.005 um run"
check = "wide_metal"
passes = true
says = "no wide metal line"

[[box]]
layer = "Metal1"
at = [0, 0, 0.3, 1.005]

[[box]]
layer = "Metal1"
at = [0.515, 0, 0.675, 1.005]
