# Unseen points for the verify tests, all kept to the slow corner
[[unseen]]
constrained_ns = 0.18
related_ns = 0.38
corners = ["slow"]
