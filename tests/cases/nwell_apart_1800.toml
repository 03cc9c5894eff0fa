note = "wells of two nets 1.800 um apart"
check = "nwell_separation"
passes = true
nets = ["A", "B"]

[figures]
least = 1.8

[[well]]
at = [0, 0, 5, 5]
net = "A"

[[well]]
at = [6.8, 0, 11.8, 5]
net = "B"
