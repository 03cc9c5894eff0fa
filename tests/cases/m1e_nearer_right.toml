note = "a 1 um Metal1 line with narrow lines 0.25 um to its left and 0.21 um to its right"
check = "wide_metal"
passes = false

[figures]
"Metal1 M1.e" = 0.21

[[box]]
layer = "Metal1"
at = [0, 0, 1, 2]

[[box]]
layer = "Metal1"
at = [-0.41, 0, -0.25, 2]

[[box]]
layer = "Metal1"
at = [1.21, 0, 1.37, 2]
