note = "two wells labelled VCM, not joined, 1.795 um apart"
check = "nwell_separation"
passes = false
nets = ["VCM", "VCM"]
says = "not joined"

[figures]
least = 1.795

[[well]]
at = [0, 0, 5, 5]
net = "VCM"

[[well]]
at = [6.795, 0, 11.795, 5]
net = "VCM"
