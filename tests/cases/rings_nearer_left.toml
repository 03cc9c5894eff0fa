note = "PMOS wells on B1 and B2 in rings of their own, 0.64 um and 0.9 um from them"
check = "guard_rings"
passes = true
says = "from well B1"

[figures]
"p+ ring" = 0.64

[[pmos]]
well = [1, 1.5, 10, 10]
net = "B1"

[[ring]]
kind = "p"
outer = [0, 0, 12, 12]
width = 0.36
net = "VSS"

[[pmos]]
well = [15.26, 1.5, 24, 10]
net = "B2"

[[ring]]
kind = "p"
outer = [14, 0, 26, 12]
width = 0.36
net = "VSS"
