# Points of -near for the hold tables alone
[[unseen]]
constrained_ns = 0.7
related_ns = 0.7
cells = ["sg13g2_dfrbp_1"]
corners = ["slow"]
tables = ["hold_rising D rise", "hold_rising D fall"]
