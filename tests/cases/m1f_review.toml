note = "two Metal1 lines 10.5 um wide over 15 um, 0.4 um apart"
check = "wide_metal"
passes = false

[figures]
"Metal1 M1.e" = 0.4
"Metal1 M1.f" = 0.4

[[box]]
layer = "Metal1"
at = [0, 0, 10.5, 15]

[[box]]
layer = "Metal1"
at = [10.9, 0, 21.4, 15]
