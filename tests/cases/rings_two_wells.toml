note = "PMOS wells on B1 and B2 in one hole of a p+ ring on VSS"
check = "guard_rings"
passes = false
says = "shared with"

[figures]
"p+ ring" = "none"

[[pmos]]
well = [1, 1.5, 8, 10]
net = "B1"

[[pmos]]
well = [9.8, 1.5, 19, 10]
net = "B2"

[[ring]]
kind = "p"
outer = [0, 0, 20, 12]
width = 0.36
net = "VSS"
