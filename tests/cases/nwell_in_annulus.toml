note = "a well of net A in the hole of an n-well annulus of net B, 1.5 um from its left side"
check = "nwell_separation"
passes = false
nets = ["A", "B"]

[figures]
least = 1.5

[[well]]
at = [0, 0, 20, 20]
hole = [5, 5, 15, 15]
tap = [10, 2.5]
net = "B"

[[well]]
at = [6.5, 7, 13, 13]
net = "A"
