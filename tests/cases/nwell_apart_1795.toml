note = "wells of two nets 1.795 um apart"
check = "nwell_separation"
passes = false
nets = ["A", "B"]

[figures]
least = 1.795

[[well]]
at = [0, 0, 5, 5]
net = "A"

[[well]]
at = [6.795, 0, 11.795, 5]
net = "B"
