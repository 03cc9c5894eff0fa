note = "Metal3 0.595 um beside a 10.000 um line over a 10.005 um run"
check = "wide_metal"
passes = true

[figures]
"Metal3 M3.e" = 0.595

[[box]]
layer = "Metal3"
at = [0, 0, 10.0, 10.005]

[[box]]
layer = "Metal3"
at = [10.595, 0, 10.795, 10.005]
