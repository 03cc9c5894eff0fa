note = "PMOS wells both labelled VCM but not joined, in one hole of a p+ ring on VSS"
check = "guard_rings"
passes = false
says = "shared with VCM (same label, not joined)"

[figures]
"p+ ring" = "none"

[[pmos]]
well = [1, 1.5, 8, 10]
net = "VCM"

[[pmos]]
well = [9.8, 1.5, 19, 10]
net = "VCM"

[[ring]]
kind = "p"
outer = [0, 0, 20, 12]
width = 0.36
net = "VSS"
