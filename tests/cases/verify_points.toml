# Unseen points for the verify tests, one of them kept to a cell and a corner
[[unseen]]
constrained_ns = 0.05
related_ns = 0.3

[[unseen]]
constrained_ns = 0.18
related_ns = 0.38
cells = ["sg13g2_dfrbp_1"]
corners = ["slow"]
