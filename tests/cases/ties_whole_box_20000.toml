note = "an N+ box whose nearest point is 20.000 um from a p+ tie, its far end 22 um"
check = "substrate_ties"
passes = false

[figures]
largest = 22.0

[[tap]]
kind = "p"
at = [0, 0, 1, 10]
net = "VSS"

[[box]]
layer = "Activ"
at = [21.0, 4, 23.0, 6]
