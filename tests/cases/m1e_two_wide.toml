note = "two Metal1 lines 2 um wide and 5 um long, 0.2 um apart"
check = "wide_metal"
passes = false

[figures]
"Metal1 M1.e" = 0.2

[[box]]
layer = "Metal1"
at = [0, 0, 2, 5]

[[box]]
layer = "Metal1"
at = [2.2, 0, 4.2, 5]
