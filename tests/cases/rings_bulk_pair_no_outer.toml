note = "review case DR18: the wells BA and BB of a BulkPair, each in a closed p+ ring on VSS, with no n+ ring around them"
check = "guard_rings"
passes = false
says = "n+ ring none closed"

[figures]
"p+ ring" = 0.64
"n+ ring" = "none"

[[pmos]]
well = [1, 1.5, 8, 10]
net = "BA"

[[pmos]]
well = [11, 1.5, 18, 10]
net = "BB"

[[ring]]
kind = "p"
outer = [0, 0, 9, 12]
width = 0.36
net = "VSS"

[[ring]]
kind = "p"
outer = [10, 0, 19, 12]
width = 0.36
net = "VSS"
