note = "the wells of nwell_joined without the Metal1 bar, so two unlabelled nets"
check = "nwell_separation"
passes = false

[figures]
least = 1.0

[[well]]
at = [0, 0, 5, 5]

[[well]]
at = [6, 0, 11, 5]
