note = "Metal3 0.595 um beside a 10.005 um line over a 10.005 um run"
check = "wide_metal"
passes = false

[figures]
"Metal3 M3.e" = 0.595
"Metal3 M3.f" = 0.595

[[box]]
layer = "Metal3"
at = [0, 0, 10.005, 10.005]

[[box]]
layer = "Metal3"
at = [10.6, 0, 10.8, 10.005]
