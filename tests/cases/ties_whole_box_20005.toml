note = "an N+ box whose nearest point is 20.005 um from a p+ tie, wholly out of reach"
check = "substrate_ties"
passes = false

[figures]
largest = 22.005

[[tap]]
kind = "p"
at = [0, 0, 1, 10]
net = "VSS"

[[box]]
layer = "Activ"
at = [21.005, 4, 23.005, 6]
