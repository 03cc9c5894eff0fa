note = "a PMOS well on B in a closed p+ ring with no label"
check = "guard_rings"
passes = false
says = "not VSS"

[figures]
"p+ ring" = "none"

[[pmos]]
well = [1, 1.5, 10, 10]
net = "B"

[[ring]]
kind = "p"
outer = [0, 0, 12, 12]
width = 0.36
