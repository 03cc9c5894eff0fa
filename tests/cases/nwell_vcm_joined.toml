note = "the wells of nwell_vcm_not_joined with a Metal1 bar joining their ties, so one net"
check = "nwell_separation"
passes = true
says = "every NWell is on one net (VCM)"

[[well]]
at = [0, 0, 5, 5]
net = "VCM"

[[well]]
at = [6, 0, 11, 5]
net = "VCM"

[[box]]
layer = "Metal1"
at = [2.32, 2.32, 8.68, 2.68]
