kit = "nokit"

[pair]
w = 5.0
l = 1.0
fingers = 2
