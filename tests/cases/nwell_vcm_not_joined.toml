note = "review case DR15: two wells 1.0 um apart, each with its own tie labelled VCM and no metal between them, so two nets"
check = "nwell_separation"
passes = false
nets = ["VCM", "VCM"]
says = "between VCM and VCM (same label, not joined)"

[figures]
least = 1.0

[[well]]
at = [0, 0, 5, 5]
net = "VCM"

[[well]]
at = [6, 0, 11, 5]
net = "VCM"
