note = "Metal3 0.600 um beside a 10.005 um line over a 10.005 um run"
check = "wide_metal"
passes = true

[figures]
"Metal3 M3.e" = 0.6
"Metal3 M3.f" = 0.6

[[box]]
layer = "Metal3"
at = [0, 0, 10.005, 10.005]

[[box]]
layer = "Metal3"
at = [10.605, 0, 10.805, 10.005]
