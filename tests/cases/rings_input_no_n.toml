note = "a PMOS well on BA in a closed p+ ring on VSS and no n+ ring"
check = "guard_rings"
passes = false
says = "n+ ring none closed"

[figures]
"p+ ring" = 0.64
"n+ ring" = "none"

[[pmos]]
well = [1, 1.5, 10, 10]
net = "BA"

[[ring]]
kind = "p"
outer = [0, 0, 12, 12]
width = 0.36
net = "VSS"
