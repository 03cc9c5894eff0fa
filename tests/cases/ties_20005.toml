note = "the far end of an N+ box 20.005 um from a p+ tie"
check = "substrate_ties"
passes = false

[figures]
largest = 20.005

[[tap]]
kind = "p"
at = [0, 0, 1, 10]
net = "VSS"

[[box]]
layer = "Activ"
at = [19.005, 4, 21.005, 6]
