note = "wells of two nets offset by 1.08 um and 1.435 um, 1.796 um apart corner to corner"
check = "nwell_separation"
passes = false
nets = ["A", "B"]

[figures]
least = 1.79600

[[well]]
at = [0, 0, 5, 5]
net = "A"

[[well]]
at = [6.08, 6.435, 11.08, 11.435]
net = "B"
