note = "Metal2 0.235 um beside a 0.395 um line over a 1.000 um run"
check = "wide_metal"
passes = true

[figures]
"Metal2 M2.e" = "none"

[[box]]
layer = "Metal2"
at = [0, 0, 0.395, 1.0]

[[box]]
layer = "Metal2"
at = [0.63, 0, 0.83, 1.0]
