note = "Metal2 0.235 um beside a 0.395 um line over a 1.005 um run"
check = "wide_metal"
passes = false

[figures]
"Metal2 M2.e" = 0.235

[[box]]
layer = "Metal2"
at = [0, 0, 0.395, 1.005]

[[box]]
layer = "Metal2"
at = [0.63, 0, 0.83, 1.005]
