note = "N+ in a closed p+ tie ring whose hole is 40.01 um square, the hole centre 20.005 um from the ring"
check = "substrate_ties"
passes = false

[figures]
largest = 20.005

[[ring]]
kind = "p"
outer = [0, 0, 42.01, 42.01]
width = 1
net = "VSS"

[[box]]
layer = "Activ"
at = [19, 19, 23, 23]
