note = "Metal2 0.240 um beside a 0.395 um line over a 1.005 um run"
check = "wide_metal"
passes = true

[figures]
"Metal2 M2.e" = 0.24

[[box]]
layer = "Metal2"
at = [0, 0, 0.395, 1.005]

[[box]]
layer = "Metal2"
at = [0.635, 0, 0.835, 1.005]
