note = "N+ Activ with no p+ tie anywhere"
check = "substrate_ties"
passes = false
says = "no p+ tie"

[figures]
largest = "none"

[[box]]
layer = "Activ"
at = [0, 0, 2, 2]
