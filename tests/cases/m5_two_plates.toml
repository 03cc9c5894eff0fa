note = "two Metal5 plates 5.795 um square, 0.235 um apart"
check = "wide_metal"
passes = false

[figures]
"Metal5 M5.e" = 0.235

[[box]]
layer = "Metal5"
at = [0, 0, 5.795, 5.795]

[[box]]
layer = "Metal5"
at = [6.03, 0, 11.825, 5.795]
