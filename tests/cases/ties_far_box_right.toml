note = "N+ boxes 16 um left and 18 um right of a p+ tie"
check = "substrate_ties"
passes = true

[figures]
largest = 18.0

[[tap]]
kind = "p"
at = [0, 0, 1, 10]

[[box]]
layer = "Activ"
at = [-16, 4, -14, 6]

[[box]]
layer = "Activ"
at = [16, 4, 19, 6]
