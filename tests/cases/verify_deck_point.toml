# One check point of the setup tables of sg13g2_dfrbp_1 at typ, at a third of
# both axes of the grid cell 0.1818 to 0.267 by 0.267 to 0.39168 ns of the
# typical library in tests/cases/written
[[table]]
cell = "sg13g2_dfrbp_1"
corner = "typ"
table = "setup_rising D rise"
round = 1
index_1 = [0.0186, 0.0576, 0.0966, 0.1818, 0.267, 0.39168, 0.51636, 0.88968, 1.263, 1.8852, 2.5074]
index_2 = [0.0186, 0.0576, 0.0966, 0.1818, 0.267, 0.39168, 0.51636, 0.88968, 1.263, 1.8852, 2.5074]

[[table]]
cell = "sg13g2_dfrbp_1"
corner = "typ"
table = "setup_rising D fall"
round = 1
index_1 = [0.0186, 0.0576, 0.0966, 0.1818, 0.267, 0.39168, 0.51636, 0.88968, 1.263, 1.8852, 2.5074]
index_2 = [0.0186, 0.0576, 0.0966, 0.1818, 0.267, 0.39168, 0.51636, 0.88968, 1.263, 1.8852, 2.5074]

[[unseen]]
constrained_ns = 0.2102
related_ns = 0.30856
cells = ["sg13g2_dfrbp_1"]
corners = ["typ"]
tables = ["setup_rising D rise", "setup_rising D fall"]
