# Points of -near that name their tables, as crimp points writes them
[[unseen]]
constrained_ns = 0.3
related_ns = 0.2
cells = ["sg13g2_dfrbp_1"]
corners = ["slow"]
tables = ["setup_rising D rise"]

[[unseen]]
constrained_ns = 0.15
related_ns = 0.5
cells = ["sg13g2_dfrbp_1"]
corners = ["slow"]
tables = ["setup_rising D fall"]

[[unseen]]
constrained_ns = 0.7
related_ns = 0.7
cells = ["sg13g2_dfrbp_1"]
corners = ["slow"]
tables = ["hold_rising D rise"]

[[unseen]]
constrained_ns = 0.5
related_ns = 0.5
cells = ["sg13g2_dfrbp_2"]
corners = ["slow"]
tables = ["setup_rising D rise"]

[[unseen]]
constrained_ns = 0.6
related_ns = 0.6
cells = ["sg13g2_dfrbp_1"]
corners = ["fast"]
tables = ["setup_rising D rise"]
