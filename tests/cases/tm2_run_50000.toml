note = "TopMetal2 4.995 um beside a 5.005 um line over a 50.000 um run"
check = "wide_metal"
passes = true

[figures]
"TopMetal2 TM2.bR" = "none"

[[box]]
layer = "TopMetal2"
at = [0, 0, 5.005, 50.005]

[[box]]
layer = "TopMetal2"
at = [10, 0.005, 12, 50.005]
