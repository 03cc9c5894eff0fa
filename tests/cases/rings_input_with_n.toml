note = "a PMOS well on BA in a closed p+ ring on VSS and a closed n+ ring on VDD, 3.64 um from the n+ ring"
check = "guard_rings"
passes = true

[figures]
"p+ ring" = 0.64
"n+ ring" = 3.64

[[pmos]]
well = [1, 1.5, 10, 10]
net = "BA"

[[ring]]
kind = "p"
outer = [0, 0, 12, 12]
width = 0.36
net = "VSS"

[[ring]]
kind = "n"
outer = [-3, -3, 15, 15]
width = 0.36
net = "VDD"
