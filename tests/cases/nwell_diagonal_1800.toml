note = "wells of two nets offset by 1.08 um and 1.44 um, 1.800 um apart corner to corner"
check = "nwell_separation"
passes = true
nets = ["A", "B"]

[figures]
least = 1.8

[[well]]
at = [0, 0, 5, 5]
net = "A"

[[well]]
at = [6.08, 6.44, 11.08, 11.44]
net = "B"
