note = "N+ Activ inside an n-well and no p+ tie"
check = "substrate_ties"
passes = true
says = "no N+ Activ outside NWell"

[[box]]
layer = "NWell"
at = [0, 0, 10, 10]

[[box]]
layer = "Activ"
at = [2, 2, 8, 8]
