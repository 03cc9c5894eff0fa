note = "N+ boxes 18 um left and 16 um right of a p+ tie"
check = "substrate_ties"
passes = true

[figures]
largest = 18.0

[[tap]]
kind = "p"
at = [0, 0, 1, 10]

[[box]]
layer = "Activ"
at = [-18, 4, -16, 6]

[[box]]
layer = "Activ"
at = [15, 4, 17, 6]
