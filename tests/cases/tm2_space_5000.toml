note = "TopMetal2 5.000 um beside a 5.005 um line over a 50.005 um run"
check = "wide_metal"
passes = true

[figures]
"TopMetal2 TM2.bR" = 5.0

[[box]]
layer = "TopMetal2"
at = [0, 0, 5.005, 50.005]

[[box]]
layer = "TopMetal2"
at = [10.005, 0, 12.005, 50.005]
