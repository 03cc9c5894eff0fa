note = "rings_closed with a 0.005 um cut in the bottom bar of the ring"
check = "guard_rings"
passes = false
says = "none closed"

[figures]
"p+ ring" = "none"

[[pmos]]
well = [1, 1.5, 10, 10]
net = "B"

[[ring]]
kind = "p"
outer = [0, 0, 12, 12]
width = 0.36
net = "VSS"
gap = 0.005
