note = "three wells, 1.90 um then 1.75 um apart"
check = "nwell_separation"
passes = false
nets = ["B", "C"]

[figures]
least = 1.75

[[well]]
at = [0, 0, 5, 5]
net = "A"

[[well]]
at = [6.9, 0, 11.9, 5]
net = "B"

[[well]]
at = [13.65, 0, 18.65, 5]
net = "C"
