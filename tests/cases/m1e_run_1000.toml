note = "Metal1 0.215 um beside a 0.305 um line over a 1.000 um run"
check = "wide_metal"
passes = true

[figures]
"Metal1 M1.e" = "none"

[[box]]
layer = "Metal1"
at = [0, 0, 0.305, 1.0]

[[box]]
layer = "Metal1"
at = [0.52, 0, 0.68, 1.0]
