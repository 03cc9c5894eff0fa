note = "an N+ box whose far corner is 12 um and 16 um, 20.000 um, from the corner of a p+ tie"
check = "substrate_ties"
passes = true

[figures]
largest = 20.0

[[tap]]
kind = "p"
at = [0, 0, 1, 1]

[[box]]
layer = "Activ"
at = [10, 14, 13, 17]
