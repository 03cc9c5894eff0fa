note = "a PMOS well on B in a closed p+ ring on VSS, 0.64 um from the ring on its left"
check = "guard_rings"
passes = true

[figures]
"p+ ring" = 0.64

[[pmos]]
well = [1, 1.5, 10, 10]
net = "B"

[[ring]]
kind = "p"
outer = [0, 0, 12, 12]
width = 0.36
net = "VSS"
