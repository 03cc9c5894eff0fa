note = "a well and a box on layer 999/0, which the kit does not name"
check = "read"
error = "999/0"

[[well]]
at = [0, 0, 5, 5]
net = "A"

[[box]]
layer = "999/0"
at = [6, 0, 7, 1]
