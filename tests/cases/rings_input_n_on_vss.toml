note = "rings_input_with_n with the n+ ring labelled VSS"
check = "guard_rings"
passes = false
says = "not VDD"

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

[[ring]]
kind = "n"
outer = [-3, -3, 15, 15]
width = 0.36
net = "VSS"
