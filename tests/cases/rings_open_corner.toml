note = "rings_closed with the lower left corner square of the ring left out"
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
open_corner = true
