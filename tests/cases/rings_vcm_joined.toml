note = "the wells of rings_vcm_not_joined with a Metal1 bar joining their ties, so one net in the hole"
check = "guard_rings"
passes = true

[figures]
"p+ ring" = 0.64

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

[[box]]
layer = "Metal1"
at = [7.5, 1.81, 10.3, 2.17]
