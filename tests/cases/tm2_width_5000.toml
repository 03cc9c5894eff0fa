note = "TopMetal2 4.995 um beside a 5.000 um line over a 50.005 um run"
check = "wide_metal"
passes = true
says = "no wide metal line"

[[box]]
layer = "TopMetal2"
at = [0, 0, 5, 50.005]

[[box]]
layer = "TopMetal2"
at = [9.995, 0, 11.995, 50.005]
