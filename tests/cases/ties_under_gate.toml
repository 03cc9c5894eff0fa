note = "an N+ box whose far end, 20.005 um from the tie, lies under a gate"
check = "substrate_ties"
passes = false

[figures]
largest = 20.005

[[tap]]
kind = "p"
at = [0, 0, 1, 10]

[[box]]
layer = "Activ"
at = [15, 4, 21.005, 6]

[[box]]
layer = "GatPoly"
at = [20.5, 3.8, 21.2, 6.2]
