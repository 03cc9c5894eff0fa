note = "the far end of an N+ box 20.000 um from a p+ tie"
check = "substrate_ties"
passes = true

[figures]
largest = 20.0

[[tap]]
kind = "p"
at = [0, 0, 1, 10]
net = "VSS"

[[box]]
layer = "Activ"
at = [19, 4, 21, 6]
