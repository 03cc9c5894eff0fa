note = "two unlabelled wells 1.0 um apart, joined through their taps and a Metal1 bar"
check = "nwell_separation"
passes = true
says = "every NWell is on one net"

[[well]]
at = [0, 0, 5, 5]

[[well]]
at = [6, 0, 11, 5]

[[box]]
layer = "Metal1"
at = [2.32, 2.32, 8.68, 2.68]
