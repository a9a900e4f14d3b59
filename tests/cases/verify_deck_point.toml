# One unseen setup point of sg13g2_dfrbp_1 at typ
[[unseen]]
constrained_ns = 0.18
related_ns = 0.38
