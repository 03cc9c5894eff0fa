note = "Metal1 0.220 um beside a 0.305 um line over a 1.005 um run"
check = "wide_metal"
passes = true

[figures]
"Metal1 M1.e" = 0.22

[[box]]
layer = "Metal1"
at = [0, 0, 0.305, 1.005]

[[box]]
layer = "Metal1"
at = [0.525, 0, 0.685, 1.005]
