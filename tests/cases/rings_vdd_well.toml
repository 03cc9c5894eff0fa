note = "a PMOS well on VDD with no ring"
check = "guard_rings"
passes = true
says = "no bulk-driven PMOS well"

[[pmos]]
well = [1, 1.5, 10, 10]
net = "VDD"
