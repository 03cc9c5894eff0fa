note = "N+ in a closed p+ tie ring whose hole is 40 um square, the hole centre 20.000 um from the ring"
check = "substrate_ties"
passes = true

[figures]
largest = 20.0

[[ring]]
kind = "p"
outer = [0, 0, 42, 42]
width = 1
net = "VSS"

[[box]]
layer = "Activ"
at = [19, 19, 23, 23]
